*==============================================================================
* stage_levels.inc -- input levels of the stage bench
*==============================================================================

*------------------------------------------------------------------------------
* Input levels
*------------------------------------------------------------------------------

* One warm-up conversion at 0 V, then 0, +0.4, -0.4, +0.2 and -0.2 V
* differential. Each level changes in slot 3 of the conversion before, while
* the input switches are open, through 50 ohm with 1 ns edges.
vinps  vinps 0     pwl(0.0000n {vdd/2+0.000000}
+                      306.2500n {vdd/2+0.000000}  307.2500n {vdd/2+0.200000}
+                      406.2500n {vdd/2+0.200000}  407.2500n {vdd/2-0.200000}
+                      506.2500n {vdd/2-0.200000}  507.2500n {vdd/2+0.100000}
+                      606.2500n {vdd/2+0.100000}  607.2500n {vdd/2-0.100000})
vinns  vinns 0     pwl(0.0000n {vdd/2+0.000000}
+                      306.2500n {vdd/2+0.000000}  307.2500n {vdd/2-0.200000}
+                      406.2500n {vdd/2-0.200000}  407.2500n {vdd/2+0.200000}
+                      506.2500n {vdd/2+0.200000}  507.2500n {vdd/2-0.100000}
+                      606.2500n {vdd/2-0.100000}  607.2500n {vdd/2+0.100000})
rinp   vinps vinp  50
rinn   vinns vinn  50
