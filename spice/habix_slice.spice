* ==============================================================================
* habix_slice.spice : comparator slice, preamplifier to output driver
* ==============================================================================

.include habix_preamp.spice
.include habix_comparator.spice
.include habix_srlatch.spice

.subckt habix_slice vdd vss inp inn bias ck ckb out

* static preamplifier, so nothing switches on VIN
xpre  vdd vss inp inn bias ap an habix_preamp

xcomp vdd vss ap an ck ckb outp outn habix_comparator

* OUTN falls when inp is above inn, which resets q, so the inverter gives out high
xlatch vdd vss outp outn q habix_srlatch

* output inverter, drives THERM and the encoder pin; matches the dummy on qb
xm1   out  q    vss  vss  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xm2   out  q    vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

.ends habix_slice
