Four-finger PMOS diode at 40 uA, ss, 125 C
*==============================================================================
* finger_diode.sp -- multi-finger device read with the kit's settings
*==============================================================================

.lib @KIT_LIB@ ss
.temp 125

vdd    vdd   0     1.62
ibias  d     0     40u
xdiode d     d     vdd   vdd   sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=4
+      ad=0.58 as=0.58 pd=6.32 ps=6.32

.control
op
print v(vdd)-v(d)
.endc

.end
