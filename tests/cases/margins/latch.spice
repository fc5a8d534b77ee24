* Small latch for the net-split tests: input inverter, pass gate, keeper
* ----------------------------------------------------------------------------
* latch.spice  Test netlist, two fingers on the pass pfet
* ----------------------------------------------------------------------------
.subckt latch D CK Q VGND VPWR
X0 dn D VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X1 dn D VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.64 l=0.15
X2 dn CK ma VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X3 ma ckb dn VPWR sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.5 l=0.15
X4 dn ckb ma VPWR sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.5
+ l=0.15
X5 Q ma VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X6 Q ma VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X7 ma Q VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=1
X8 ma Q VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=1
X9 ckb CK VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X10 ckb CK VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
C0 ma VGND 1.2f
C1 dn VGND 0.8f
.ends latch
