*------------------------------------------------------------------------------
* merge_fingers.spice  Flat extraction with parallel fingers, for merge.py
*------------------------------------------------------------------------------
.subckt fingers a b c g h vdd vss

*---- three parallel fingers ---------------------------------------------------
X0  a   g   vss vss sky130_fd_pr__nfet_01v8     ad=0.58 pd=4.58 as=0.28 ps=2.28 w=2 l=0.5
X1  a   g   vss vss sky130_fd_pr__nfet_01v8     ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.5
X2  a   g   vss vss sky130_fd_pr__nfet_01v8     ad=0.28 pd=2.28 as=0.58 ps=4.58 w=2 l=0.5

*---- two fingers, drain and source swapped --------------------------------------
X3  b   g   vdd vdd sky130_fd_pr__pfet_01v8     ad=1.16 pd=8.58 as=0.56 ps=4.28 w=4 l=1
X4  vdd g   b   vdd sky130_fd_pr__pfet_01v8     ad=0.56 pd=4.28 as=1.16 ps=8.58 w=4 l=1

*---- beside the first group: another gate, another width ------------------------
X5  a   h   vss vss sky130_fd_pr__nfet_01v8     ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X6  a   g   vss vss sky130_fd_pr__nfet_01v8     ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.5

*---- MIM units on the same plates ------------------------------------------------
X7  c   a   sky130_fd_pr__cap_mim_m3_1 l=3.39 w=3.39
X8  c   a   sky130_fd_pr__cap_mim_m3_1 l=3.39 w=3.39

*---- wiring ---------------------------------------------------------------------
C0  a   b   1.1e-16
C1  b   a   2.2e-16
C2  a   g   4.7e-17
C3  c   vss 0.3f
.ends fingers
