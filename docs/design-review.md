# BURL design review: the project's table

The plan was reviewed once before any circuit was drawn (the specification's
design review, findings R1 to R8). This table names, for each finding, the
bench, row or test of this project that shows it fixed, or why it is still
open. Rows are judged by `signoff run signoff/burl.toml`; where a row is not
met at some corner it stands in signoff/pending with its reason.

| id | finding | shown by | state (schematic) |
|---|---|---|---|
| R1 | the clamp loop cannot reach 45 deg with grounded caps | bench stab (row stability, figure stab.pm_deg): Tian's method with the loop broken at VB in a generated copy of the macro (scripts/open_loop.py), loops 1, 2 and 3 closed, bypass on and off, the worse margin judged; Miller cap_cmim VB to VP with an rhigh nulling resistor in spice/burl_bias.spice | met on the schematic: 62.5 deg at tt, 66.3 at slow, 58.1 at fast (run 1 of the README) |
| R2 | VDS of MN7 is UT ln 8, not eta UT ln 8 | bench iq prints vds7_mv and ib_na at each corner (own rows bias_vds7 and bias_current) | met: vds7_mv 56.2 at tt, 51.2 at slow (0 C), 64.1 at fast (70 C), UT ln 8 with a 2 to 4 mV offset; ib_na 22.2, 19.0, 26.3 (run 1) |
| R3 | level shifters undefined while VDDL is absent or late | bench ramp_novddl at every corner: VDDL at 0 V, and VDDL 1 ms late; own rows novddl_current, novddl_current_late (I(VDD) at most 10 nA), novddl_enh, novddl_enh_late (ENH below 0.2 V), novddl_then_alive; bench blk_ls prints y_novddl_v | met at every corner: I(VDD) 0.36 to 0.65 nA, ENH at most 0.026 V while VDDL is absent, and the macro starts once VDDL comes (run 1) |
| R4 | one-sided rows pass on a dead core | benches/post.py: every bench reads VREF_RAW and the MN5 branch from its own run (0.85 to 1.15 V, 10 to 60 nA) and prints no figure otherwise; tests/test_post.py feeds a dead run to the iq bench and expects no figure; tests/dead_core.sh (in make test) applies tests/faults/core_held_dead.patch (VB held at VDD) to a copy and runs the iq and noise benches at typical: both must print no figure | built: both tests pass |
| R5 | start-up and settling judged against the same run's end | benches/post.py: settled value is the mean of the last 0.5 ms of a run lasting at least 3 ms past READY or the ramp; the run fails if VREF moves more than 0.05 % there or is outside 0.85 to 1.15 V; a start-up that never fires, or a VREF that never settles, gives only the run's length after the ramp as t_start_ms, a lower bound that fails the 2 ms row; the fault startup_vb_wrong_net (tests/faults/) must fail startup_fast and does (signoff's faults check) | built; the fault is caught (run 1) |
| R6 | off current on VDDL not stated | bench ioff prints iddl_off_na beside ioff_na; the sequencer holds all state still while en is low (rtl/burl_seq.sv) | printed: iddl_off_na 0.0005 nA at tt, 0.0025 at fast (70 C); the sequencer's own off current from the flow's power report waits for the flow (pending rows burl:spec:routed and datasheet) |
| R7 | gate oxide at 3.6 V | bench wake prints vox_max_v (an upper bound: the widest span between any two nets of the macro at one instant) and venlb_max_v (own row enlb_swing, at most 1.32 V); NMOS pull-downs take ENLB from the VDDL side | missed: nanosecond edges of 35 to 190 mV beyond the rails in the level shifters give 1.036 to 1.052 x VDD, and ENLB peaks at 1.365 V at fast (pending rows burl:spec:gate_oxide and burl:spec:enlb_swing) |
| R8 | filter tau mis-budgeted; start-up can chatter | bench blk_filt prints tau_us; benches ramp_fast and ramp_slow print startup_fires (own rows startup_once_fast, startup_once_slow); the start-up closes the filter's second bypass while it pulls | met: the start-up fires once in both ramps at every corner; tau 112 us at tt and 160 us at slow with Rf at 10 MOhm (twice the plan's, for supply rejection, docs/design-notes.md entry 7), with Cf charged through the bypass |
