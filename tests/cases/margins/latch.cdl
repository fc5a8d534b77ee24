* Schematic of latch.spice, for the device map tests
* ----------------------------------------------------------------------------
* latch.cdl  Test schematic of latch.spice
* ----------------------------------------------------------------------------
.SUBCKT latch D CK Q VGND VPWR
MNd dn D VGND VGND sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MPd dn D VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.64u L=0.15u
MNt dn CK ma VGND sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MPt dn ckb ma VPWR sky130_fd_pr__pfet_01v8 W=1u L=0.15u
MNq Q ma VGND VGND sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MPq Q ma VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42u L=0.15u
MNk ma Q VGND VGND sky130_fd_pr__nfet_01v8 W=0.42u L=1u
MPk ma Q VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42u L=1u
MNc ckb CK VGND VGND sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MPc ckb CK VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42u L=0.15u
.ENDS latch
