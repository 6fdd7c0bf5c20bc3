* coupling reader's test: a capacitor line with no value; written by hand
.subckt blk IN VSSA
C0 IN VSSA
.ends blk
