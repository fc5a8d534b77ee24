* off current of single sky130 devices at tt, 1.80 V, 25 C
* ----------------------------------------------------------------------------
* off_current.sp  Drain current of an nfet and a pfet held off
* ----------------------------------------------------------------------------

.include corner.lib
.temp 25

* the fingers of pomx_inv_2, two of 0.65 um and two of 1.0 um, each device
* with its gate on its source; the model bin follows the finger width
Vdrain_n drain_n 0 1.8
Xn1 drain_n 0 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
Xn2 drain_n 0 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
Vsupply_p supply_p 0 1.8
Xp1 0 supply_p supply_p supply_p sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
Xp2 0 supply_p supply_p supply_p sky130_fd_pr__pfet_01v8 W=1.0 L=0.15

.control
set num_threads=1
op
let nfet_off_a = -i(vdrain_n)
let pfet_off_a = -i(vsupply_p)
let inverter_mean_w = 1.8*(nfet_off_a + pfet_off_a)/2
echo "nfet_off_a = $&nfet_off_a"
echo "pfet_off_a = $&pfet_off_a"
echo "inverter_mean_w = $&inverter_mean_w"
.endc

.end
