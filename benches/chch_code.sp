Seclift C_ch array capacitance at the code ends
*==============================================================================
* chch_code.sp -- C_ch transfer capacitance by code
*==============================================================================

.include ../spice/seclift_chch.spice
.include ../spice/seclift_tg.spice

.param code=0 sps=0 acx=1 acv=0

*------------------------------------------------------------------------------
* Supplies, reference and phases
*------------------------------------------------------------------------------

VDD   vdd  0 {vdd}
VCM   vcmx 0 {vdd/2}
RCM   vcmx vcm 50

* E and L state unless sps is set. The transient gives ps one 3 ns pulse.
VPS   psd  0 dc {vdd*sps} pulse(0 {vdd} 1n 0.2n 0.2n 3n 100n)
RPS   psd   ps   100
VPSB  psbd 0 dc {vdd*(1-sps)} pulse({vdd} 0 1n 0.2n 0.2n 3n 100n)
RPSB  psbd  psb  100

* code pins from the code parameter
VT2   t2d 0 {vdd*floor(code/4)}
RT2   t2d   t2   100
VT1   t1d 0 {vdd*(floor(code/2)-2*floor(code/4))}
RT1   t1d   t1   100
VT0   t0d 0 {vdd*(code-2*floor(code/2))}
RT0   t0d   t0   100

*------------------------------------------------------------------------------
* Folding nodes and output nodes
*------------------------------------------------------------------------------

* The folding nodes are driven near their operating level, and the output
* nodes are held at vcm through ammeters, so each side reads only its own
* transfer capacitance.
VXN   xns 0 dc 1.2 ac {acx}
RXN   xns xn 50
VXP   xps 0 dc 1.2 ac 1
RXP   xps xp 50
VOP   voutp vcmo dc 0 ac {acv}
VON   voutn vcmo 0
ROUT  vcmo vcmx 50

XDUT  xp xn voutp voutn t2 t1 t0 ps psb vcm vdd 0 seclift_chch

.control
set num_threads=1
save i(VOP) i(VON)

* Transfer capacitance at the code ends
foreach c 0 7
  alterparam code = $c
  reset
  ac lin 1 1meg 1meg
  let cp = abs(imag(i(VOP))) / (2*pi*1e6) * 1e15
  let cn = abs(imag(i(VON))) / (2*pi*1e6) * 1e15
  echo "c_ch_code{$c}_ff = $&cp"
  echo "c_ch_n_code{$c}_ff = $&cn"
  set cp7 = "$&cp"
  destroy all
end

* Output node load beside C_ch, code 7
alterparam acx = 0
alterparam acv = 1
reset
ac lin 1 1meg 1meg
let cload = abs(imag(i(VOP))) / (2*pi*1e6) * 1e15
let cpar = cload - $cp7
echo "c_vout_par_code7_ff = $&cpar"
destroy all

* Reset, ps high: no transfer left
alterparam acx = 1
alterparam acv = 0
alterparam sps = 1
reset
ac lin 1 1meg 1meg
let cres = abs(imag(i(VOP))) / (2*pi*1e6) * 1e15
echo "c_ch_reset_ff = $&cres"
destroy all

* Bit gate lag behind psb at the end of ps, code 7
* The lag is counted on a 5 ps grid as the time that psb is already high
* while the bit 2 enable is still low.
alterparam sps = 0
reset
save v(vdd) v(psb) v(xdut.e2)
tran 5p 8n
let half = v(vdd)[0] / 2
set half = "$&half"
linearize v(psb) v(xdut.e2)
let late = (v(psb) gt $half) * (v(xdut.e2) lt $half)
let lag_ns = mean(late) * length(late) * 5e-3
echo "enable_lag_ns = $&lag_ns"
.endc

.end
