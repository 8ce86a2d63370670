# Routing tracks for unro12t.
# li1 on the cell pin grid: x 0.23 + 0.46k (pins are centred on those columns), y on the 12 row
# tracks 0.17 + 0.34k. met1 on the 0.34 row tracks both ways. Upper layers as sky130hd (same
# metal stack, same tech LEF). As flow/smoke/smoke.tcl, which routes clean on our LEF.
make_tracks li1  -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40
