* sintrim channel model
* The preamplifier and the discriminator of model/sintrim_channel.va, on the
* model cards sintrim_preamp_fit and sintrim_disc_fit that the including deck
* gives. PRE is the preamplifier's output, as in the transistor channel.
.subckt sintrim_channel_model IN VTH TRIM0 TRIM1 TRIM2 TRIM3 OUT VDDA VSSA
NPRE IN PRE VSSA sintrim_preamp_fit
NDISC PRE VTH TRIM0 TRIM1 TRIM2 TRIM3 OUT VDDA VSSA sintrim_disc_fit
.ends
