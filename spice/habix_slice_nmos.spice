* ==============================================================================
* habix_slice_nmos.spice : slice on the nMOS-only comparator, for kickback
* ==============================================================================
* The preamplifier and the SR latch are included here as well as in habix_slice,
* so this file stands alone. ngspice keeps the first of two equal definitions.

.include habix_preamp.spice
.include habix_comparator_nmos.spice
.include habix_srlatch.spice

.subckt habix_slice_nmos vdd vss inp inn bias ck ckb out
xpre  vdd vss inp inn bias ap an habix_preamp
xcomp vdd vss ap an ck ckb outp outn habix_comparator_nmos
xlatch vdd vss outp outn q habix_srlatch
xm1   out  q    vss  vss  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm2   out  q    vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
.ends habix_slice_nmos
