* ring: four ring_stage cells in a pseudo-differential ring (crossing in the
* loop-back), one bank on each of the eight ring nodes, all on band<3:0>.
* Output pairs p<k>/n<k>; the d2s buffer takes p3/n3. Every net here carries 0.15 fF of wire
* times wire_x (2, the layout's stand-in, from the wire-load study on; 1 for its first run).
.subckt ring vctrl band3 band2 band1 band0 p0 n0 p1 n1 p2 n2 p3 n3 vdd vss
Xs0 n3 p3 p0 n0 vctrl vdd vss ring_stage $ loop-back crossed: p3 drives the n side
Xs1 p0 n0 p1 n1 vctrl vdd vss ring_stage
Xs2 p1 n1 p2 n2 vctrl vdd vss ring_stage
Xs3 p2 n2 p3 n3 vctrl vdd vss ring_stage
Xbp0 p0 band3 band2 band1 band0 vdd vss bank
Xbn0 n0 band3 band2 band1 band0 vdd vss bank
Xbp1 p1 band3 band2 band1 band0 vdd vss bank
Xbn1 n1 band3 band2 band1 band0 vdd vss bank
Xbp2 p2 band3 band2 band1 band0 vdd vss bank
Xbn2 n2 band3 band2 band1 band0 vdd vss bank
Xbp3 p3 band3 band2 band1 band0 vdd vss bank
Xbn3 n3 band3 band2 band1 band0 vdd vss bank
Cw_p0 p0 vss {0.15f*wire_x*cspread}
Cw_n0 n0 vss {0.15f*wire_x*cspread}
Cw_p1 p1 vss {0.15f*wire_x*cspread}
Cw_n1 n1 vss {0.15f*wire_x*cspread}
Cw_p2 p2 vss {0.15f*wire_x*cspread}
Cw_n2 n2 vss {0.15f*wire_x*cspread}
Cw_p3 p3 vss {0.15f*wire_x*cspread}
Cw_n3 n3 vss {0.15f*wire_x*cspread}
Cw_vctrl vctrl vss {0.15f*wire_x*cspread}
Cw_b3 band3 vss {0.15f*wire_x*cspread}
Cw_b2 band2 vss {0.15f*wire_x*cspread}
Cw_b1 band1 vss {0.15f*wire_x*cspread}
Cw_b0 band0 vss {0.15f*wire_x*cspread}
.ends ring
