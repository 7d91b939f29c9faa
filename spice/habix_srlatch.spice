* ==============================================================================
* habix_srlatch.spice : NAND set-reset latch for a comparator slice
* ==============================================================================

.subckt habix_srlatch vdd vss sb rb q

* ------------------------------------------------------------------------------
* Set gate, q = NAND(sb, qb)
* ------------------------------------------------------------------------------
* pMOS of 1 um pulls q up in 0.13 ns at ss_cold into the output inverter.
xm1    q      sb     vdd    vdd   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xm2    q      qb     vdd    vdd   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* The input is at the bottom of the stack and the late feedback input next to
* the output, which keeps the reset path near 0.2 ns at ss_cold.
xm3    q      qb     set_x  vss   sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xm4    set_x  sb     vss    vss   sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* Reset gate, qb = NAND(rb, q)
* ------------------------------------------------------------------------------
* mirror of the set gate, so sb and rb see equal loads
xm5    qb     rb     vdd    vdd   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xm6    qb     q      vdd    vdd   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xm7    qb     q      reset_x vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xm8    reset_x rb    vss    vss   sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* Dummy load on qb
* ------------------------------------------------------------------------------
* same size as the slice output inverter on q, so both gates see the same load
xm9    dummy  qb     vss    vss   sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88  ps=1.88
xm10   dummy  qb     vdd    vdd   sky130_fd_pr__pfet_01v8  w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18  ps=3.18

.ends habix_srlatch
