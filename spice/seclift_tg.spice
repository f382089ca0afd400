*==============================================================================
* seclift_tg.spice -- low-threshold transmission gate
*==============================================================================

* Low-threshold devices are used because at ss, -40 C and 1.62 V a
* standard-threshold gate conducts on neither side near vcm. The defaults size
* the sampling switch, 0.70 kohm worst over 0.41 V to 1.21 V at ss, -40 C
* and 1.62 V, so tau stays within 2.3 ns on 2.2 pF with up to 0.34 kohm of
* source resistance. Junction areas follow the finger count with 0.29 um of
* diffusion per side, and with an even count the a side is the drain, so it
* carries the smaller diffusion.

.subckt seclift_tg a b on onb vdd vss wn=16 wp=36 nfn=2 nfp=2

* nfet, body on vss, shortest bin for conductance per gate area
XMN a on  b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf={nfn}
+ ad={floor((nfn+1)/2)*wn/nfn*0.29} as={floor((nfn+2)/2)*wn/nfn*0.29}
+ pd={2*floor((nfn+1)/2)*(wn/nfn+0.29)} ps={2*floor((nfn+2)/2)*(wn/nfn+0.29)}

* pfet, body on vdd, shortest valid length, 2.25 times wider to carry the
* upper half of the range
XMP a onb b vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 nf={nfp}
+ ad={floor((nfp+1)/2)*wp/nfp*0.29} as={floor((nfp+2)/2)*wp/nfp*0.29}
+ pd={2*floor((nfp+1)/2)*(wp/nfp+0.29)} ps={2*floor((nfp+2)/2)*(wp/nfp+0.29)}

.ends seclift_tg
