# Figures not yet met

One list; CI prints it (`make unmet`), and `make release` refuses while it holds a row.

| figure | stated | measured | where | what it needs |
|---|---|---|---|---|
| Liberty of the starved stages against extraction with R | the Liberty's delays are those of the extracted cell | a ring of 8 bare `dco_x1` + `nand2_x1`: 949 MHz on C-only netlists (what the Liberty is made from), 742 MHz with R and C (tt); the routed block's ring 502 MHz extracted against 779 MHz from OpenSTA on the Liberty (tt, coarse 0) | `reports/block.md` | characterise on netlists with R (Magic `extresist`), at least for the starved stages, and compare the ring again |
| cell width against the kit's cell of the same function and drive | <= 1.00 (nand2 <= 2.00), issue 13 | tdcff_x1 1.81 (13.34 um, dfxtp_1 7.36), rlat_x1 1.62 (9.66 um, dlrtp_1 5.98), nand2_x1 2.33 (3.22 um, nand2_1 1.38; was 5.00), dly_x2 1.14 (3.68 um, einvp_2 3.22; was 1.29); met: inv_x1..x8, buf_x2, buf_x4, tiehi, tielo (1.00), mux2_x1 0.89 (3.68 um; was 1.44), dly_x1 0.80 (1.84 um, einvp_1 2.30; was 1.00) | `reports/cells.md`, README *How a cell is made* | tdcff_x1, rlat_x1: the gate-matrix placer's dense rows do not route them (too many nets must cross the channel between gate pads, where li1 has no room), so they keep the spaced rows; they need a router that crosses the channel beside the pads (or pads moved off the crossing columns), or lclayout on them; nand2_x1: balance holds with every pfet one width in one diffusion and two A nfet fingers, whose Y sits mid-row in both rows, so it crosses beside an opened site (7 sites, not 6); dly_x2: one site over, the same channel crossing |
| the DCO/TDC block routes on the dense gate-matrix cells | block clean (detailed route, merged-GDS sign-off), issue 13 item 3 | fails in detailed routing (i13-matrix, Liberty not yet regenerated): DRT-0073 no access point for u_start/A (nand2_x1), u_mux/A0 (mux2_x1), u_t14/EN (dly_x1). Their pins are lone li1 gate pads (the net is joined by poly alone, no met1 in the PORT), and, as far as read from the LEF (not confirmed in the router), another net's met1 runs within met1.2 of the met1 an mcon on the pad would need (nand2_x1 A: a met1 wire 0.27 um above the pad centre) | `build/block/dcotdc/pnr/pnr.log` | keep other nets' met1 a spacing from the platform's li1-met1 via on every input pad (a keep-out sized to that via: 0.23 x 0.29 was enough for dly_x1 only, and cost nand2_x1 a site) or give each input pin an mcon and met1 of its own |
| lclayout builds the cells where it is narrower | the mission's placer, issue 13 | runs repeatably with its pins on our tracks, but ships no cell since the dense gate-matrix rows (i13-matrix): the stand-in is narrower on dly_x1 (1.84 against its 2.30) and ties on diode (1.38, a tie keeps the stand-in); narrower but not shipped: rlat_x1 (li.3 where a gate contact has no clean li.5 direction), vdly_fast/vdly_slow (the pair misses the vernier statement: 15.6 ps), dly_x2 (signal li1 on a rail track; nand2_x1 to be run again on its new schematic); not started: csdly_x1, dco_x1, tdcff_x1 (its placement search) | `reports/placer.md`, README *Placer* | room for li.5 at gate contacts (slide the contact along its gate), an li1 rail lclayout respects without dropping source contacts, a search that finishes on the large cells |
| RTL mapped onto unro12t alone | <= 1.5 x the kit's hd area (the height ratio), issue 16 | 8-bit counter 1240 um2 against the kit's 333 um2 (3.7 x); no cell for a flip-flop with asynchronous reset | issue 16 | nor2, and2, or2, aoi21, oai21, xor2, xnor2, dfr, icg, clock buffers |
| csdly_x1 code linearity | \|DNL\| <= 0.5 LSB, \|INL\| <= 1 LSB over 8 codes at tt after extraction, issue 15 | monotonic but binary-weighted: steps 8.2, 3.3, 1.7, 1.1, 0.8, 0.5, 0.4 ps at tt | `reports/codes.md` | starving devices sized for equal delay steps |
| Liberty corners -40 to 125 C | phase 2: tt, ss, ff at -40, 25, 85, 125 C and sf, fs at 25 C (14 corners) | 3 corners (tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95) | `views/lib/` | characterisation at the other 11 corners, issue 14 |
| low-supply family (pfet_01v8_lvt) | phase 2: a family balanced at 1.20 V | not built | - | issue 14 |
| vernier TDC cell `vtdc8` and mismatch figures | phase 2: 8 taps pitch-matched, DNL/INL; sigma per stage from the kit's mismatch models | not built, not measured | - | issue 15 |
| timing views a DCO/TDC designer needs | per-code arcs, code-pin capacitance, internal power on every arc, 2-D constraint tables, issue 12 | code pins `capacitance : 0` (csdly S0..S2, dco CE/FE); one A->Y arc per cell at the slowest code; no internal power on sequential and tri-state enable arcs; scalar setup/hold | `views/lib/` | issue 12 |
