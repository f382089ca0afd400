*==============================================================================
* stage_code.inc -- trim code pins of the stage benches
*==============================================================================

*------------------------------------------------------------------------------
* Code
*------------------------------------------------------------------------------

* Mid code unless a run sets code (signoff sim ... --at code=7)
.param code = 4

vt2    t2s   0     {vdd*floor(code/4)}
vt1    t1s   0     {vdd*(floor(code/2) - 2*floor(code/4))}
vt0    t0s   0     {vdd*(code - 2*floor(code/2))}
rt2    t2s   t2    1k
rt1    t1s   t1    1k
rt0    t0s   t0    1k
