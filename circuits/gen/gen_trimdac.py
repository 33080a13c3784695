"""Writes circuits/tempo_trimdac.spice, whose 130 unit devices are each their
own instance (each draws its own mismatch): python3 circuits/gen/gen_trimdac.py
"""
import os
OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tempo_trimdac.spice")
U = 'sky130_fd_pr__nfet_01v8 W=0.5 L=20'
UJ = '+ ad=0.15 as=0.15 pd=1.6 ps=1.6'
L = []
A = L.append

A('''* tempo_trimdac 6-bit binary current trim into the OTA's folding nodes

* gate-line buffer: a follower from the reference diode's gate VGD onto the
* units' gate line G (~10 pF), which is on ground in power-down and must be
* back within the wake; output side 8 x the input side, so that it slews G
* up at 8 x its tail current. GF, its inverting input, is tied to G outside
.subckt tempo_trimdac_buf VDD VSS VGD GF G PD PDB VBNF
* tail: 10.5 uA from IBIAS's unscaled family, so that G slews as fast at
* the thermal bias as at 4 MS/s
XBT TAIL VBNF VSS VSS sky130_fd_pr__nfet_01v8 W=3.6 L=1
+ ad=1.04 as=1.04 pd=7.8 ps=7.8
* pair: low threshold, so that the tail keeps ~0.4 V over its Vdsat at
* ss_cold; both sides at one density (1:8); L = 2 um halves the offset that
* the two sides' unequal drain voltages leave (3 mV at 4 MS/s, 6 mV at the
* thermal bias), which moves the units' current between the two rates
XBM1 PM VGD TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
+ ad=1.16 as=1.16 pd=8.6 ps=8.6
XBM2 G GF TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=2 nf=8
+ ad=4.64 as=4.64 pd=40 ps=40
* mirror 1:8: low-threshold PMOS, so that the input side's drain stays
* ~0.3 V above the tail at ss_cold
XBP1 PM PM VS VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2
+ ad=1.16 as=1.16 pd=8.6 ps=8.6
XBP2 G PM VS VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=2 nf=8
+ ad=4.64 as=4.64 pd=40 ps=40
* the mirror's supply, open in power-down: the off output side leaked
* ~40 nA at ff_hot; L = 0.35 um for its own leakage, < 10 mV at ~80 uA
XBS VS PD VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.35 nf=2
+ ad=1.16 as=1.16 pd=9.2 ps=9.2
* power-down: mirror gate to VDD, tail and G to ground
XBPM PM PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
XBPT TAIL PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5
+ ad=0.12 as=0.12 pd=1.4 ps=1.4
XBPG G PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
+ ad=0.29 as=0.29 pd=2.6 ps=2.6
.ends tempo_trimdac_buf
''')

A('''* DAC: 6 binary cells, a fixed cell and a half-step cell (R3); code 32 is
* zero trim: I(FOLDN) - I(FOLDP) = 2 (c - 32) Iu, less Iu while CAL_EN = 1
.subckt tempo_trimdac_core VDD VSS ITRIM G TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL_EN PD PDB FOLDP FOLDN
* reference diode: ITRIM (2.26 uA at tt) into 11 x the units' W/L less a
* short-channel ratio, Iu = 0.18 uA at tt; L = 8 um, so that the ratio moves
* only 6% between the two rates' inversion levels (L = 4 um: 9%) while the
* node stays small for the wake
XDI ITRIM ITRIM VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=8
+ ad=0.35 as=0.35 pd=2.9 ps=2.9
* power-down: ITRIM to ground
XDIP ITRIM PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5
+ ad=0.12 as=0.12 pd=1.4 ps=1.4

* steering controls, low = on: GNk = !TRIMk (cell k to FOLDN), GPk = TRIMk
* (to FOLDP), GHP = !CAL_EN (half cell to FOLDP), GHD = CAL_EN (to VDD).
* Not gated by PD: with G on ground no unit conducts, and each cell's drain
* stays on its folding node through its switch''')
for k in range(6):
    A(f'XIT{k} GN{k} TRIM{k} VDD VSS tempo_trimdac_inv')
    A(f'XIP{k} GP{k} GN{k} VDD VSS tempo_trimdac_inv')
A('XIC GHP CAL_EN VDD VSS tempo_trimdac_inv')
A('XICP GHD GHP VDD VSS tempo_trimdac_inv')
sw = {0: 0.5, 1: 0.5, 2: 0.5, 3: 0.5, 4: 1, 5: 2}


def unit(name, drain):
    A(f'X{name}A {drain} G M{name} VSS {U}\n{UJ}')
    A(f'X{name}B M{name} G VSS VSS {U}\n{UJ}')


def switch(name, d, g, s, w):
    ad = round(w * 0.29, 3)
    pd = round(2 * (w + 0.29), 2)
    A(f'{name} {d} {g} {s} VDD sky130_fd_pr__pfet_01v8_lvt W={w} L=0.5\n+ ad={ad} as={ad} pd={pd} ps={pd}')


A('''
* units: two W = 0.5 um L = 20 um in series, sigma(I)/I 0.54% at tt.
* Steering switches: low-threshold PMOS, which hold each cell's drain on its
* folding node in both directions, also while G rises at wake''')
for k in range(6):
    n = 2 ** k
    A(f'''
* binary cell {k}: {n} unit{'s' if n > 1 else ''}; switches W = {sw[k]} um''')
    for u in range(n):
        unit(f'U{k}_{u}', f'N{k}')
    switch(f'XS{k}N', 'FOLDN', f'GN{k}', f'N{k}', sw[k])
    switch(f'XS{k}P', 'FOLDP', f'GP{k}', f'N{k}', sw[k])
A('''
* fixed cell: 1 unit, always from FOLDP (through a switch, so that its drain
* sits as the others')''')
unit('UF', 'NF')
switch('XSF', 'FOLDP', 'VSS', 'NF', 0.5)
A('''
* half-step cell: 1 unit, from FOLDP while CAL_EN = 1, into VDD while 0''')
unit('UH', 'NH')
switch('XSHP', 'FOLDP', 'GHP', 'NH', 0.5)
switch('XSHD', 'VDD', 'GHD', 'NH', 0.5)
A('.ends tempo_trimdac_core\n')

A('''.subckt tempo_trimdac VDD VSS ITRIM TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL_EN PD PDB FOLDP FOLDN
+ VBNF
XCORE VDD VSS ITRIM G TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL_EN PD PDB FOLDP FOLDN tempo_trimdac_core
XBUF VDD VSS ITRIM G G PD PDB VBNF tempo_trimdac_buf
.ends tempo_trimdac

* inverter; high-threshold PMOS for the off leakage at ff_hot
.subckt tempo_trimdac_inv Y A VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XP Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends tempo_trimdac_inv

* (this listing is written by circuits/gen/gen_trimdac.py)
''')
open(OUT, 'w').write('\n'.join(L))
