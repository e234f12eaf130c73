* One table point of an arc: the related input @REL@ makes edge 1 (at T1) and edge 2 (at T2),
* output @OUT@ answers each; every figure is read inside its own edge window (T1..W1E, where the
* next event starts, and T2..TEND); other inputs may move between the windows (preset steps of
* a state-holding cell). The input charge is read over the input edge itself (T1..T1E,
* T2..T2E), Library specification, §7.
@ALTER_INPUTS@
alter c_@OUT@ @CLOAD@
tran @TSTEP@ @TSTOP@ 0 @TMAX@
meas tran d1 trig v(n_@REL@) val=@VMID@ td=@T1@ @IN1@=1 targ v(n_@OUT@) val=@VMID@ td=@T1@ @OUT1@=1
meas tran d2 trig v(n_@REL@) val=@VMID@ td=@T2@ @IN2@=1 targ v(n_@OUT@) val=@VMID@ td=@T2@ @OUT2@=1
meas tran s1 trig v(n_@OUT@) val=@OUT1_A@ td=@T1@ @OUT1@=1 targ v(n_@OUT@) val=@OUT1_B@ td=@T1@ @OUT1@=1
meas tran s2 trig v(n_@OUT@) val=@OUT2_A@ td=@T2@ @OUT2@=1 targ v(n_@OUT@) val=@OUT2_B@ td=@T2@ @OUT2@=1
meas tran q1 integ i(vpwr) from=@T1@ to=@W1E@
meas tran q2 integ i(vpwr) from=@T2@ to=@TEND@
meas tran qin1 integ i(v_@REL@) from=@T1@ to=@T1E@
meas tran qin2 integ i(v_@REL@) from=@T2@ to=@T2E@
meas tran v0 find v(n_@OUT@) at=@T1@
meas tran v1e find v(n_@OUT@) at=@W1E@
meas tran v1 find v(n_@OUT@) at=@T2@
meas tran v2 find v(n_@OUT@) at=@TEND@
echo @V @ID@ d1 $&d1 d2 $&d2 s1 $&s1 s2 $&s2 q1 $&q1 q2 $&q2 qin1 $&qin1 qin2 $&qin2 v0 $&v0 v1e $&v1e v1 $&v1 v2 $&v2
destroy all
