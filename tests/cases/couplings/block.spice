* two-net block for the coupling reader's tests; written by hand
.subckt other IN VSSA
C0 IN VSSA 9f
.ends other
.subckt blk IN AMPIN VDDA VSSA
X0 a VSSA VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=1
C0 IN VDDA 0.25f
C1 VSSA IN 2e-15
C2 IN VDDA 0.5f
C3 kd IN 1.5f
C4 AMPIN VDDA 300a
C5 IN IN 7f
C6 AMPIN VSSA 0
.ends blk
