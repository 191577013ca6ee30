* outbuf draft
.subckt outbuf vdd vss o1 out
xmn   ob  o1  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp   ob  o1  vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xbuf  ob  vss vss vdd vdd out sky130_fd_sc_hd__buf_2
cw1   ob  vss 2f
.ends outbuf
