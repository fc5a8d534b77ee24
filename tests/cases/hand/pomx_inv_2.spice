* ----------------------------------------------------------------------------
* pomx_inv_2.spice  Inverter in the extracted format, for the reader tests
* ----------------------------------------------------------------------------
.subckt pomx_inv_2 A VGND VPWR Y
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 ad=0.364 pd=3.16 as=0.364 ps=3.16 w=1.3 l=0.15
X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.56 pd=4.56 as=0.56 ps=4.56 w=2 l=0.15
Cw0 A VGND 4e-16
Cw1 A Y 1e-16
Cw2 VGND Y 2e-16
Cw3 Y VPWR 3e-16
Cw4 VGND VPWR 5e-16
.ends pomx_inv_2
