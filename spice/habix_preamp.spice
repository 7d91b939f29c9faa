* ==============================================================================
* habix_preamp.spice : static preamplifier of a comparator slice
* ==============================================================================

.subckt habix_preamp vdd vss inp inn bias outp outn

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* OUTN is the drain on INP, so OUTP rises with INP as at the comparator.
* 8 um2 a device for 2.7 mV of pair sigma. W/L of 8 keeps the pair in weak
* inversion, so at tap 1 and ss_cold the tail node still sits 42 mV up. L of
* 1 um, because the lvt threshold is 35 mV higher at 0.5 um.
xm1    outn   inp    tail   vss   sky130_fd_pr__nfet_01v8_lvt  w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58
xm2    outp   inn    tail   vss   sky130_fd_pr__nfet_01v8_lvt  w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58

* Tail, three times the bias diode. Wide and in weak inversion, so its vdsat
* of about 38 mV at ss_cold fits under the tail node that tap 1 leaves it.
xm3    tail   bias   vss    vss   sky130_fd_pr__nfet_01v8      w=60   l=0.5  ad=17.4   as=17.4   pd=120.58 ps=120.58

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* Diodes at W/L of 1.33, so they run in strong inversion and their share of the
* offset, referred through gm_load / gm_in, stays small. The common mode falls
* to about 0.7 V at ss_cold, where the comparator's pMOS pair decides. No
* cross-coupled pair: it raised the gain but held the far output up after a
* full-scale step, and slice 1 then missed the next decision.
xm4    outn   outn   vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  w=2    l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58
xm5    outp   outp   vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  w=2    l=1.5  ad=0.58   as=0.58   pd=4.58   ps=4.58

.ends habix_preamp
