* ----------------------------------------------------------------------------
* reorder.cdl  Two inverters of one input around a pass gate
* ----------------------------------------------------------------------------

.SUBCKT pomx_test A B C Y Z VGND VPWR
MN0 m A VGND VGND sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP0 m A VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42u L=0.15u
MN1 m B Y VGND sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP1 m C Y VPWR sky130_fd_pr__pfet_01v8 W=0.42u L=0.15u
MN2 Z A VGND VGND sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP2 Z A VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42u L=0.15u
.ENDS pomx_test
