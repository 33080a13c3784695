/* A cut-down Liberty in the kit's layout, for tests/test_pd_liberty.py: two
   cells of sky130_fd_sc_hd with made-up leakage values */
library ("test_ff_100C_1v95") {
    leakage_power_unit : "1nW";
    nom_voltage : 1.9500000000;
    operating_conditions ("test_ff_100C_1v95") {
        voltage : 1.9500000000;
        process : 1.0000000000;
        temperature : 100.00000000;
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        leakage_power () {
            value : 30.000000000;
            when : "A";
        }
        leakage_power () {
            value : 9.0000000000;
            when : "!A";
        }
        area : 3.7536000000;
        cell_leakage_power : 19.500000000;
        pin ("A") {
            capacitance : 0.0020000000;
        }
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        leakage_power () {
            value : 60.000000000;
            when : "CLK&D";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 20.000000000;
            when : "!CLK&!D";
            related_pg_pin : "VPWR";
        }
        cell_leakage_power : 39.000000000;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
        }
    }
    cell ("sky130_fd_sc_hd__conb_1") {
        cell_leakage_power : 3.9000000000;
    }
}
