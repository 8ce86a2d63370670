# Damaged copies (`python -m unro mutations`, `tests/test_damage.py`)

Each row damages a copy of a built cell (or of its LEF, Liberty, schematic or extracted netlist) and runs the check the sign-off uses; a copy that is not caught fails CI. Models: SKY130 continuous set `libs.tech/combined/sky130.lib.spice` (our sign-off set) where a check simulates.

| class | cell | what was changed | caught by | what it said |
|---|---|---|---|---|
| spacing cut below rule | inv_x1 | li1 grown over x 0.405..0.520, y 1.735..1.905: 0.085 um from its neighbour (li.3 is 0.170) | Magic drc(full) and KLayout deck, between taps | Magic Local interconnect spacing < 0.17um (li.3); KLayout li.3 |
| spacing cut below rule | nand2_x1 | li1 grown over x 1.465..2.130, y 0.490..0.660: 0.085 um from its neighbour (li.3 is 0.170) | Magic drc(full) and KLayout deck, between taps | Magic Local interconnect spacing < 0.17um (li.3); KLayout li.3 |
| spacing cut below rule | mux2_x1 | met1 grown over x 1.985..3.770, y 0.565..0.705: 0.070 um from its neighbour (met1.2 is 0.140) | Magic drc(full) and KLayout deck, between taps | Magic Metal1 spacing < 0.14um (met1.2); KLayout m1.2 |
| spacing cut below rule | tdcff_x1 | met1 grown over x 7.735..10.595, y 0.395..0.535: 0.070 um from its neighbour (met1.2 is 0.140) | Magic drc(full) and KLayout deck, between taps | Magic Metal1 spacing < 0.14um (met1.2); KLayout m1.2 |
| spacing cut below rule | buf_x2 | poly grown over x 0.550..0.745, y 1.635..1.845: 0.105 um from its neighbour (poly.2 is 0.210) | Magic drc(full) and KLayout deck, between taps | Magic poly spacing < 0.21um (poly.2); KLayout poly.2 |
| spacing cut below rule | dly_x1 | poly grown over x 0.855..1.110, y 1.025..1.235: 0.105 um from its neighbour (poly.2 is 0.210) | Magic drc(full) and KLayout deck, between taps | Magic poly spacing < 0.21um (poly.2); KLayout poly.2 |
| spacing cut below rule | tdcff_x1 | diff grown over x 8.655..9.150, y 0.495..0.765: 0.135 um from its neighbour (diff/tap.3 is 0.270) | Magic drc(full) and KLayout deck, between taps | Magic Diffusion spacing < 0.27um (diff/tap.3); KLayout difftap.3 |
| spacing cut below rule | rlat_x1 | diff grown over x 7.275..7.770, y 0.495..0.765: 0.135 um from its neighbour (diff/tap.3 is 0.270) | Magic drc(full) and KLayout deck, between taps | Magic Diffusion spacing < 0.27um (diff/tap.3); KLayout difftap.3 |
| only contact of a node removed | inv_x1 | the one poly contact of the gate node at x 0.235, y 1.815 removed | netgen LVS against the CDL | netgen: Top level cell failed pin matching. |
| only contact of a node removed | nand2_x1 | the one poly contact of the gate node at x 0.605, y 1.105 removed | netgen LVS against the CDL | netgen: Netlists do not match. Port matching may fail to disambiguate symmetries. |
| only contact of a node removed | csdly_x1 | the one poly contact of the gate node at x 0.605, y 1.785 removed | netgen LVS against the CDL | netgen: Netlists do not match. Port matching may fail to disambiguate symmetries. |
| only contact of a node removed | tdcff_x1 | the one poly contact of the gate node at x 1.525, y 1.105 removed | netgen LVS against the CDL | netgen: Netlists do not match. Port matching may fail to disambiguate symmetries. |
| two inputs swapped | nand2_x1 | pin labels A and B exchanged in the GDS | netgen LVS against the CDL | netgen: Top level cell failed pin matching. |
| two inputs swapped | mux2_x1 | pin labels A0 and S exchanged in the GDS | netgen LVS against the CDL | netgen: Top level cell failed pin matching. |
| two inputs swapped | dly_x1 | pin labels A and EN exchanged in the GDS | netgen LVS against the CDL | netgen: Top level cell failed pin matching. |
| two inputs swapped | tdcff_x1 | pin labels CLK and D exchanged in the GDS | netgen LVS against the CDL | netgen: Top level cell failed pin matching. |
| two inputs swapped | rlat_x1 | pin labels D and R exchanged in the GDS | netgen LVS against the CDL | netgen: Top level cell failed pin matching. |
| two inputs swapped in the extracted netlist | mux2_x1 | nets A0 and S exchanged inside the extracted netlist | extracted netlist against the Verilog, tt | unro12t_mux2_x1 vector 1 (A0=0 A1=0 S=1): Y expected 0, got 1 (levels 0.997, 1.000 of VDD); unro12t_mux2_x1 vector 4 (A0=1 A1=0 S=0): Y expected 1, got 0 (levels 0.001, 0.002 of VDD) |
| two inputs swapped in the extracted netlist | dly_x1 | nets A and EN exchanged inside the extracted netlist | extracted netlist against the Verilog, tt | unro12t_dly_x1 vector 2 (A=0 EN=1 ENB=0): Y expected 1, got z (levels 0.000, 1.000 of VDD); unro12t_dly_x1 vector 4 (A=1 EN=0 ENB=0): Y expected z, got 1 (levels 0.996, 1.000 of VDD) |
| two inputs swapped in the extracted netlist | rlat_x1 | nets D and R exchanged inside the extracted netlist | extracted netlist against the Verilog, tt | unro12t_rlat_x1 vector 1 (D=0 G=0 R=1): Q expected 0, got 1 (levels 0.997, 1.000 of VDD); unro12t_rlat_x1 vector 2 (D=0 G=0 R=0): Q expected 0, got 1 (levels 0.997, 1.000 of VDD) (+9 more) |
| LEF pin moved off its shape | inv_x1 | every PORT rectangle of pin A moved one li1 track (0.46 um) right | LEF against layout | cell unro12t_inv_x1 pin A li1 RECT 0.605 1.735 0.865 2.065: not on the li1 of A in unro12t_inv_x1.gds; cell unro12t_inv_x1 pin A li1: shape 0.145 1.735 0.405 2.065 of net A in unro12t_inv_x1.gds is not in the LEF |
| LEF pin moved off its shape | nand2_x1 | every PORT rectangle of pin B moved one li1 track (0.46 um) right | LEF against layout | cell unro12t_nand2_x1 pin B li1 RECT 1.525 1.705 1.695 2.035: not on the li1 of B in unro12t_nand2_x1.gds; cell unro12t_nand2_x1 pin B li1: shape 1.065 1.705 1.235 2.035 of net B in unro12t_nand2_x1.gds is not in the LEF |
| LEF pin moved off its shape | tdcff_x1 | every PORT rectangle of pin D moved one li1 track (0.46 um) right | LEF against layout | cell unro12t_tdcff_x1 pin D li1 RECT 7.045 1.025 7.215 1.275: not on the li1 of D in unro12t_tdcff_x1.gds; cell unro12t_tdcff_x1 pin D li1 RECT 7.215 1.105 7.675 1.275: not on the li1 of D in unro12t_tdcff_x1.gds (+3 more) |
| LEF OBS shape dropped | mux2_x1 | the first met1 OBS rectangle (0.085 1.925 0.375 1.970) dropped | LEF against layout | cell unro12t_mux2_x1 OBS met1: shape 0.085 1.925 0.375 1.970 of an inner net in unro12t_mux2_x1.gds is not in the LEF |
| LEF OBS shape dropped | tdcff_x1 | the first met1 OBS rectangle (0.085 0.565 0.375 0.610) dropped | LEF against layout | cell unro12t_tdcff_x1 OBS met1: shape 0.085 0.565 0.375 0.610 of an inner net in unro12t_tdcff_x1.gds is not in the LEF |
| LEF OBS shape dropped | buf_x2 | the first li1 OBS rectangle (0.175 1.155 0.345 1.815) dropped | LEF against layout | cell unro12t_buf_x2 OBS li1: shape 0.175 1.155 0.345 1.815 of an inner net in unro12t_buf_x2.gds is not in the LEF |
| LEF antenna area halved | inv_x1 | ANTENNAGATEAREA of pin A halved | LEF against layout | cell unro12t_inv_x1 pin A ANTENNAGATEAREA 0.1658: the layout has 0.3315 um2 |
| LEF antenna area halved | nand2_x1 | ANTENNAGATEAREA of pin A halved | LEF against layout | cell unro12t_nand2_x1 pin A ANTENNAGATEAREA 0.1830: the layout has 0.3660 um2 |
| LEF antenna area halved | rlat_x1 | ANTENNAGATEAREA of pin G halved | LEF against layout | cell unro12t_rlat_x1 pin G ANTENNAGATEAREA 0.2280: the layout has 0.4560 um2 |
| LEF pin without a via landing | inv_x1 | a met1 OBS rectangle over pin A's li1 (0.145 1.735 0.405 2.065) | pin access | cell unro12t_inv_x1 pin A: no via landing on its li1 keeps met1.2 and mcon.2 to the other nets (the router's L1M1/M1M2 vias): DRT-0073 in a block |
| LEF pin without a via landing | nand2_x1 | a met1 OBS rectangle over pin B's li1 (1.065 1.705 1.235 2.035) | pin access | cell unro12t_nand2_x1 pin B: no via landing on its li1 keeps met1.2 and mcon.2 to the other nets (the router's L1M1/M1M2 vias): DRT-0073 in a block |
| LEF pin without a via landing | tdcff_x1 | a met1 OBS rectangle over pin D's li1 (6.585 1.025 7.215 2.035) | pin access | cell unro12t_tdcff_x1 pin D: no via landing on its li1 keeps met1.2 and mcon.2 to the other nets (the router's L1M1/M1M2 vias): DRT-0073 in a block |
| LEF pin without a via landing | mux2_x1 | a met1 OBS rectangle over pin Y's li1 (3.595 0.395 3.995 3.690) | pin access | cell unro12t_mux2_x1 pin Y: no via landing on its li1 keeps met1.2 and mcon.2 to the other nets (the router's L1M1/M1M2 vias): DRT-0073 in a block |
| Liberty delay halved | inv_x1 | the first cell_rise table halved in a copy of the tt Liberty | one arc re-simulated within 10 % of its table | unro12t_inv_x1 cell_rise: table 0.03 ns, simulated 0.0616 ns |
| Liberty delay halved | nand2_x1 | the first cell_rise table halved in a copy of the tt Liberty | one arc re-simulated within 10 % of its table | unro12t_nand2_x1 cell_rise: table 0.0501 ns, simulated 0.1 ns |
| Liberty delay halved | mux2_x1 | the first cell_rise table halved in a copy of the tt Liberty | one arc re-simulated within 10 % of its table | unro12t_mux2_x1 cell_rise: table 0.076 ns, simulated 0.152 ns |
| Liberty delay halved | dly_x1 | the first cell_rise table halved in a copy of the tt Liberty | one arc re-simulated within 10 % of its table | unro12t_dly_x1 cell_rise: table 0.0445 ns, simulated 0.0891 ns |
| flare drawn on a drain | inv_x1_fl | n island at x 0.550..0.815 (tied to no rail) widened 0.1 um below its gates | source-side flare check | unro12t_inv_x1_fl: flare at (0.55, 0.915, 0.815, 1.015) widens a n diffusion tied to no rail: not a source |
| flare drawn on a drain | nand2_x1_fl | n island at x 1.225..1.995 (tied to no rail) widened 0.1 um below its gates | source-side flare check | unro12t_nand2_x1_fl: flare at (1.225, 0.395, 1.995, 0.495) widens a n diffusion tied to no rail: not a source |
| flare drawn on a drain | tdcff_x1_fl | n island at x 0.545..0.845 (tied to no rail) widened 0.1 um below its gates | source-side flare check | unro12t_tdcff_x1_fl: flare at (0.545, 0.395, 0.845, 0.495) widens a n diffusion tied to no rail: not a source |
| code enables swapped | dco_x1 | pins CE and FE exchanged inside the extracted netlist | code table (monotonic, stated steps), tt | tt_025C_1v80: DCO CE,FE=10 not faster than 01; tt_025C_1v80: DCO FE step 7.9 ps, CE step 4.3 ps: the cell states 0 < FE step < CE step |
| code enables swapped | dco_x1_fl | pins CE and FE exchanged inside the extracted netlist | code table (monotonic, stated steps), tt | tt_025C_1v80: DCO CE,FE=10 not faster than 01; tt_025C_1v80: DCO FE step 7.9 ps, CE step 4.3 ps: the cell states 0 < FE step < CE step |
| code enables swapped | csdly_x1 | pins S0 and S2 exchanged inside the extracted netlist | code table (monotonic, stated steps), tt | tt_025C_1v80: csdly code 2 not faster than code 1; tt_025C_1v80: csdly code 4 not faster than code 3 (+1 more) |
| pfet narrowed by one finger | inv_x4 | pfet finger XMP3 dropped from the schematic, cell laid out again | rise/fall balance, tt | tpLH/tpHL 1.17 at 8 fF; tpLH/tpHL 1.16 at 16 fF (+3 more) |
| pfet narrowed by one finger | dco_x1 | pfet finger XMP4 dropped from the schematic, cell laid out again | rise/fall balance, tt | tpLH/tpHL 1.15 at 4 fF; tpLH/tpHL 1.25 at 8 fF (+2 more) |
| pfet narrowed by one finger | dly_x2 | pfet finger XMP2 dropped from the schematic, cell laid out again | rise/fall balance, tt | tpLH/tpHL 1.32 at 4 fF; tpLH/tpHL 1.39 at 8 fF (+3 more) |
| device W or L just past the LVS tolerance | inv_x1 | XMP0's W 1.60 -> 1.624 um in a copy of the CDL (1.015 x; netgen's tolerance 0.01) | netgen LVS against the CDL | netgen: Circuits match uniquely. Property errors were found. |
| device W or L just past the LVS tolerance | nand2_x1 | XMP0's L 0.15 -> 0.15225 um in a copy of the CDL (1.015 x; netgen's tolerance 0.01) | netgen LVS against the CDL | netgen: Circuits match uniquely. Property errors were found. |
| device W or L just past the LVS tolerance | mux2_x1 | XMP0's W 1.60 -> 1.624 um in a copy of the CDL (1.015 x; netgen's tolerance 0.01) | netgen LVS against the CDL | netgen: Circuits match uniquely. Property errors were found. |
| device W or L just past the LVS tolerance | mux2_x1 | XMP0's L 0.15 -> 0.15225 um in a copy of the CDL (1.015 x; netgen's tolerance 0.01) | netgen LVS against the CDL | netgen: Circuits match uniquely. Property errors were found. |
| device W or L just inside the LVS tolerance (passes) | inv_x1 | XMP0's W 1.60 -> 1.608 um in a copy of the CDL (1.005 x; netgen's tolerance 0.01) | netgen LVS against the CDL | passed, as it must |
| device W or L just inside the LVS tolerance (passes) | nand2_x1 | XMP0's L 0.15 -> 0.15075 um in a copy of the CDL (1.005 x; netgen's tolerance 0.01) | netgen LVS against the CDL | passed, as it must |
| device W or L just inside the LVS tolerance (passes) | mux2_x1 | XMP0's W 1.60 -> 1.608 um in a copy of the CDL (1.005 x; netgen's tolerance 0.01) | netgen LVS against the CDL | passed, as it must |
| device W or L just inside the LVS tolerance (passes) | mux2_x1 | XMP0's L 0.15 -> 0.15075 um in a copy of the CDL (1.005 x; netgen's tolerance 0.01) | netgen LVS against the CDL | passed, as it must |
| two ports swapped in the .SUBCKT line | inv_x1 | ports A and Y exchanged in the CDL's .SUBCKT line | netgen LVS against the CDL, port order | netgen: Port order of unro12t_inv_x1.cdl is Y A VGND VNB VPB VPWR, not A Y VGND VNB VPB VPWR (netgen: Circuits match uniquely.) |
| two ports swapped in the .SUBCKT line | nand2_x1 | ports A and B exchanged in the CDL's .SUBCKT line | netgen LVS against the CDL, port order | netgen: Port order of unro12t_nand2_x1.cdl is B A Y VGND VNB VPB VPWR, not A B Y VGND VNB VPB VPWR (netgen: Circuits match uniquely.) |
| two ports swapped in the .SUBCKT line | mux2_x1 | ports A0 and A1 exchanged in the CDL's .SUBCKT line | netgen LVS against the CDL, port order | netgen: Port order of unro12t_mux2_x1.cdl is A1 A0 S Y VGND VNB VPB VPWR, not A0 A1 S Y VGND VNB VPB VPWR (netgen: Circuits match uniquely.) |
| two ports swapped in the .SUBCKT line | rlat_x1 | ports D and G exchanged in the CDL's .SUBCKT line | netgen LVS against the CDL, port order | netgen: Port order of unro12t_rlat_x1.cdl is G D R Q VGND VNB VPB VPWR, not D G R Q VGND VNB VPB VPWR (netgen: Circuits match uniquely.) |
| spacing one grid step below rule | inv_x1 | li1 grown over x 0.405..0.440, y 1.735..1.905: 0.165 um from its neighbour (li.3 is 0.170) | Magic drc(full) and KLayout deck, between taps | Magic Local interconnect spacing < 0.17um (li.3); KLayout li.3 |
| spacing one grid step below rule | mux2_x1 | met1 grown over x 1.985..3.705, y 0.565..0.705: 0.135 um from its neighbour (met1.2 is 0.140) | Magic drc(full) and KLayout deck, between taps | Magic Metal1 spacing < 0.14um (met1.2); KLayout m1.2 |
| spacing one grid step below rule | dly_x1 | poly grown over x 0.855..1.010, y 1.025..1.235: 0.205 um from its neighbour (poly.2 is 0.210) | Magic drc(full) and KLayout deck, between taps | Magic poly spacing < 0.21um (poly.2); KLayout poly.2 |
| spacing one grid step below rule | tdcff_x1 | diff grown over x 8.655..9.020, y 0.495..0.765: 0.265 um from its neighbour (diff/tap.3 is 0.270) | Magic drc(full) and KLayout deck, between taps | Magic Diffusion spacing < 0.27um (diff/tap.3); KLayout difftap.3 |
| spacing at its rule (passes) | inv_x1 | li1 grown over x 0.405..0.435, y 1.735..1.905: 0.170 um from its neighbour (li.3 is 0.170) | Magic drc(full) and KLayout deck, between taps | passed, as it must |
| spacing at its rule (passes) | mux2_x1 | met1 grown over x 1.695..1.835, y 0.795..1.490: 0.140 um from its neighbour (met1.2 is 0.140) | Magic drc(full) and KLayout deck, between taps | passed, as it must |
| spacing at its rule (passes) | dly_x1 | poly grown over x 0.855..1.005, y 1.025..1.235: 0.210 um from its neighbour (poly.2 is 0.210) | Magic drc(full) and KLayout deck, between taps | passed, as it must |
| spacing at its rule (passes) | tdcff_x1 | diff grown over x 8.655..9.015, y 0.495..0.765: 0.270 um from its neighbour (diff/tap.3 is 0.270) | Magic drc(full) and KLayout deck, between taps | passed, as it must |
| LEF pin moved one grid step | inv_x1 | every PORT rectangle of pin A moved 0.005 um right | LEF against layout | cell unro12t_inv_x1 pin A li1 RECT 0.150 1.735 0.410 2.065: not on the li1 of A in unro12t_inv_x1.gds; cell unro12t_inv_x1 pin A li1: shape 0.145 1.735 0.150 2.065 of net A in unro12t_inv_x1.gds is not in the LEF |
| LEF pin moved one grid step | nand2_x1 | every PORT rectangle of pin B moved 0.005 um right | LEF against layout | cell unro12t_nand2_x1 pin B li1 RECT 1.070 1.705 1.240 2.035: not on the li1 of B in unro12t_nand2_x1.gds; cell unro12t_nand2_x1 pin B li1: shape 1.065 1.705 1.070 2.035 of net B in unro12t_nand2_x1.gds is not in the LEF |
| LEF pin moved one grid step | tdcff_x1 | every PORT rectangle of pin D moved 0.005 um right | LEF against layout | cell unro12t_tdcff_x1 pin D li1 RECT 6.590 1.025 6.760 1.275: not on the li1 of D in unro12t_tdcff_x1.gds; cell unro12t_tdcff_x1 pin D li1 RECT 6.590 1.275 6.760 1.355: not on the li1 of D in unro12t_tdcff_x1.gds (+4 more) |
| Liberty delay 1 % past the 10 % bound | inv_x1 | the first cell_rise table scaled to 1.11 x the re-simulated delay at its point | one arc re-simulated within 10 % of its table | unro12t_inv_x1 cell_rise: table 0.0684 ns, simulated 0.0616 ns |
| Liberty delay 1 % past the 10 % bound | nand2_x1 | the first cell_rise table scaled to 0.89 x the re-simulated delay at its point | one arc re-simulated within 10 % of its table | unro12t_nand2_x1 cell_rise: table 0.089 ns, simulated 0.1 ns |
| Liberty delay 1 % past the 10 % bound | mux2_x1 | the first cell_rise table scaled to 1.11 x the re-simulated delay at its point | one arc re-simulated within 10 % of its table | unro12t_mux2_x1 cell_rise: table 0.169 ns, simulated 0.152 ns |
| Liberty delay 1 % past the 10 % bound | dly_x1 | the first cell_rise table scaled to 0.89 x the re-simulated delay at its point | one arc re-simulated within 10 % of its table | unro12t_dly_x1 cell_rise: table 0.0793 ns, simulated 0.0891 ns |
| Liberty delay 1 % inside the 10 % bound (passes) | inv_x1 | the first cell_rise table scaled to 1.09 x the re-simulated delay at its point | one arc re-simulated within 10 % of its table | passed, as it must |
| Liberty delay 1 % inside the 10 % bound (passes) | nand2_x1 | the first cell_rise table scaled to 0.91 x the re-simulated delay at its point | one arc re-simulated within 10 % of its table | passed, as it must |
| Liberty delay 1 % inside the 10 % bound (passes) | mux2_x1 | the first cell_rise table scaled to 0.91 x the re-simulated delay at its point | one arc re-simulated within 10 % of its table | passed, as it must |
| Liberty delay 1 % inside the 10 % bound (passes) | dly_x1 | the first cell_rise table scaled to 1.09 x the re-simulated delay at its point | one arc re-simulated within 10 % of its table | passed, as it must |

77 copies in 20 classes: 65 damaged past a limit, 65 caught; 12 just inside one, 12 passed.
