tempo-hold: design review table
===============================

Each finding of the design reviews, with its severity, the fix (or the
reason for none), the test or run that covers it and its latest result.
"Whole run" is ``signoff run signoff/tempo_hold.toml`` at the commit that
the README's results name; ``sim BENCH C`` is ``signoff sim
signoff/tempo_hold.toml BENCH --corner C``. Figures are from the extracted
core where the run simulates the drawn sampler (every whole-circuit bench),
and from the schematic otherwise.

Design review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 20 20

   * - Failing case
     - Severity
     - Fix
     - Test or run
     - Latest result
@@PLAN@@

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 20 20

   * - Failing case
     - Severity
     - Fix
     - Test or run
     - Latest result
@@SECOND@@

Design review of the first cut
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 20 20

   * - Failing case
     - Severity
     - Fix
     - Test or run
     - Latest result
@@FIRSTCUT@@
