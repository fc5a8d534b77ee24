* ----------------------------------------------------------------------------
* pomx_rows.cdl  Inverter into a stack of long gates, as the flop's keeper
* ----------------------------------------------------------------------------

.SUBCKT pomx_rows A B VGND VPWR Y
MN0 m A VGND VGND sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP0 m A VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42u L=0.15u
MN1 Y B x VGND sky130_fd_pr__nfet_01v8 W=0.42u L=2u
MN2 x m VGND VGND sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP1 Y B VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42u L=0.5u
MP2 Y m VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42u L=1u
.ENDS pomx_rows
