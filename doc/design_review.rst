BURL design review
==================

The plan was reviewed before the first circuit (R1 to R8), the first cut was
reviewed on its schematic at every corner (R9 to R12), and the start-up
change that R9 called for was reviewed from the specification and the changed
plan alone before it was kept (R13 to R15). The plan of the trimmed, buffered
output was reviewed before it was built (R16 to R19), and so was the plan of
the low-TC mode (R20 to R23, which the low-TC mode will cover when it is
built). The second cut, with the drawn core, was reviewed from its netlists,
benches and a clean-clone run (R24 to R27; R26 belongs to the low-TC mode). The
third cut and the cost of a run were reviewed the same way (R28 to R35);
R29, R31, R33 and R34 are covered here, and R28, R30, R32 and R35 belong to
the start-up's release and the buffer's output stage, which are not built
yet (signoff/pending). Each row gives the failing case,
its severity, the fix or the reason for none, and the bench, row or test that
covers it. Rows are judged by ``signoff run signoff/burl.toml`` and
``signoff run signoff/burl_core.toml``; a row still missed stands in
``signoff/pending`` with its reason.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - Clamp loop with grounded caps only: VB and VP are both high-impedance
       gain nodes, so no practical grounded cap reaches 45 deg, at any corner,
       bypass on and off.
     - high
     - Miller cap_cmim from VB to VP across MP11 with an rhigh nulling
       resistor, OTA tail at 1:16 of MN5, CDD from VB to VDD.
     - Bench stab, row stability (Tian's method at VB, loops 1 to 3 closed,
       bypass on and off). The bench breaks the loop in a generated copy of
       the schematic core, so it runs on the schematic.
   * - R2
     - VDS of MN7 budgeted as eta UT ln 8 instead of UT ln 8, which sets the
       bias 25 % low at slow.
     - medium
     - Budget of 54 mV at 27 C and MN7 sized for it.
     - Bench bias, rows bias_current and bias_vds7, on the extracted core.
   * - R3
     - VDD up with VDDL absent or late: both level-shifter outputs could
       float high, so the start-up pulls while the off clamps hold.
     - high
     - Level shifters come up in their off state from VDD alone; the
       start-up needs ENH high and ENHB low.
     - Bench ramp_novddl, rows novddl_current, novddl_current_late,
       novddl_enh, novddl_enh_late and novddl_then_alive; bench blk_ls, row
       ls_novddl.
   * - R4
     - A dead core passes the one-sided rows (iq, noise, psrr).
     - high
     - Every bench prints a figure only from a live core: VREF_RAW in 0.85
       to 1.15 V and the start-up's mirror copy MP3 in 1.5 to 9 nA.
     - ``tests/dead_core.sh`` in ``make test`` (the core's enable drawn on
       VSS in a copy: iq and noise print nothing); tests/test_post.py.
   * - R5
     - Start-up and settling judged against the same run's end, so a core
       that never starts reads zero.
     - medium
     - Window, drift and never-started checks in benches/post.py; a run that
       never settles reads its own length after the event.
     - Ramp, wake and anystate benches; fault startup_vb_wrong_net fails row
       startup_fast.
   * - R6
     - Off current on VDDL not stated.
     - low
     - Bench ioff prints the VDDL current; the sequencer holds still while
       en is low.
     - Bench ioff (iddl_off_na). The sequencer's own leakage waits for the
       flow (signoff/pending).
   * - R7
     - Gate oxide at 3.6 V on the switches and level shifters.
     - medium
     - NMOS pull-downs to VSS take their gates from ENLB on the VDDL side.
     - Rows gate_oxide and enlb_swing, bench wake at every corner.
   * - R8
     - Filter time constant mis-budgeted; a start-up with the filter in can
       chatter.
     - medium
     - Cf charged through a second bypass while the start-up pulls;
       hysteresis in the start-up.
     - Rows startup_once_fast, startup_once_slow and startup_once_mismatch;
       bench blk_filt prints tau_us.
   * - R9
     - Enabled core whose bias collapses (VB held at VDD 0.5 ms, tt):
       VREF_RAW stays above the start-up's falling threshold and drifts for
       over 7 ms.
     - high
     - A second detector in burl_start senses the mirror current (MP6, two
       core units) against a reference sink gated by the 1.2 V enable
       EN_CORE, and requests a pull while the mirror is off.
     - Bench anystate, row startup_any_state (31 held states at every
       corner, the collapse among them). No fault: a slip in either detector
       is covered by the other (doc/design-notes.md, entry 30).
   * - R10
     - ramp_slow counted its start-up time from the end of a 10 ms ramp, so
       it read 0 at every corner.
     - medium
     - Both ramp benches count from VDD passing 2.0 V.
     - Rows startup_fast and startup_slow; tests/test_post.py checks the
       count on a known ramp.
   * - R11
     - Supply rejection 26.7 dB at fast on the schematic, against 25 dB,
       before extraction adds coupling from VDD.
     - medium
     - Rf 12.5 MOhm and Cf 11.4 pF, which move the filter's corner under the
       clamp loop's crossover: 28.99 dB at fast on the schematic (4.0 dB of
       margin), 27.35 dB on the extracted core (2.35 dB). A larger filter
       slows the start-up at slow past its row (doc/design-notes.md, entry
       23).
     - Row psrr on the extracted core at every corner.
   * - R12
     - The gate-oxide figure was the widest span between any two nets, not a
       device's voltage.
     - low
     - Bench wake reads every MOS of the macro from the run's netlist and
       prints the worst gate-to-source, gate-to-drain or gate-to-bulk
       voltage.
     - Row gate_oxide, still missed (1.036 x VDD at tt and fast, 1.051 x VDD
       at slow, nanosecond edges of the level shifters) and pending.
   * - R13
     - Core starved to about 0.1 nA at slow (VB 0.5 V below VDD, VP at VSS,
       VREF_RAW near 0.95 V): the current detector's trip is lower still and
       the VREF_RAW detector is ratiometric, so neither fires, and the
       starved OTA needs over 13 ms.
     - medium
     - The VREF_RAW detector's sink gets a series NMOS gated by VP (clamp
       balance): while VP sits far below VN the sink is cut and the mirror
       copy requests a pull. VP becomes a port of burl_core.
     - Bench anystate, states 29 and 30, row startup_any_state.
   * - R14
     - Start-up static current estimated at 5.6 nA at typical against the
       5 nA budget.
     - low
     - None needed: measured 4.6 nA at typical on bench blk_start.
     - Row startup_released_current.
   * - R15
     - The new reference sink was one 60 um long device, outside the hv
       model's validated length (0.45 to 10 um).
     - low
     - Sink drawn as six 10 um segments. Older devices still outside that
       range (MN18 at 32 um, MN7's 11.25 um segments, the OTA tail at 16 um,
       the start-up's long pulls) are listed in doc/design-notes.md.
     - None in CI; the model's range is a known limit.
   * - R16
     - A discharged 1 pF joined to VREFB with 10 pF of load: with only the
       divider's 50 nA in the output PMOS the loop recovers to 0.1 % in 57
       to 67 us.
     - high
     - Divider of 12 MOhm (370 rhigh units), so the output PMOS carries
       100 nA at typical; first stage about 30 nA with its cascode sinks;
       compensated for 2 to 20 pF. The kick still takes 56 us at tt and
       74 us at slow (run C2), so row vrefb_kick stays pending with three
       recorded attempts (doc/design-notes.md, entry 37).
     - Bench bufload, row vrefb_kick, every corner; bench stab_buf, row
       buffer_stability (Tian at the tap, 2 and 20 pF).
   * - R17
     - 32 taps over a gain of 1.16 to 1.35 cover only 1.9 sigma of VREF at
       the crossings, with a 0.63 % step.
     - medium
     - Six bits, 64 taps over a gain of 1.1315 to 1.4015, equal steps of
       one rhigh unit (0.31 to 0.38 % of VREFB).
     - Bench trim, rows vrefb_trim_error, vrefb_trim_step,
       vrefb_trim_monotonic at every corner with ten mismatch samples; bench
       blk_trim, rows trim_monotonic_block, trim_step_block; fault
       trim_taps_swapped; make mc-long runs twenty samples and the crossings.
   * - R18
     - VREFB carries VREF's ripple times G (25.1 dB left at fast), and a
       plain Miller cap puts VDD ripple on the output PMOS's VSG.
     - high
     - A 50 MOhm and 2 pF low-pass at the buffer's input (1.6 kHz),
       bypassed with Cf, indirect compensation through the split node of
       the input pair with its own cascode sinks, and a cap from the output
       PMOS's gate to VDD (doc/design-notes.md, entries 37 and 38).
     - Bench psrr, row vrefb_psrr at 2, 10 and 20 pF, every corner, on the
       extracted core.
   * - R19
     - EN_BUF raised after READY, or a trim change while enabled: VREFB
       slews while READY is high; a buffer that grounds its pair's common
       source when off dumps charge on VREF.
     - medium
     - EN_BUF and the trim registered in burl_seq; READYB 64 edges after
       en_buf_core, counted again on a code change; off cuts only the tails.
     - Bench wake (EN_BUF with EN, then EN_BUF dropped and raised after
       READY), rows vrefb_ready_settle, readyb_edge and vref_enbuf_step;
       bench trim, row vref_code_step; tb/burl_seq_tb.sv (logic_bench).
   * - R24
     - gate_oxide and enlb_swing allow no excursion past a rail; three
       attempts reached 1.0107 x VDD and 1.32001 V.
     - low
     - None: both rows carry ``out_of_reach`` with the three attempts'
       records and the analysis of the solver's floor
       (doc/design-notes.md, entries 31 and 32).
     - Rows gate_oxide and enlb_swing, still printed with their figures,
       in signoff/pending.
   * - R25
     - The clamp loop's phase margin was judged only in a schematic copy.
     - low
     - A closed-loop figure on the extracted core: VB's swing back past its
       settled level after a 0.5 nA step injected at VB, at most the 23 % of
       a two-pole loop with 45 deg of margin.
     - Bench loopstep, row clamp_loop_ringing, every corner.
   * - R27
     - Another draw of mismatch samples: a 10 us ramp at slow and 2.0 V
       stops with 'timestep too small' at 2.46 us.
     - medium
     - A 10 fF floor on every node (ngspice's cshunt) for every bench, and
       the ramp benches run 4.05 ms past the ramp (doc/design-notes.md,
       entries 33 and 34).
     - 120 runs of ramp_mc at slow and 2.0 V over twelve draws, every
       earlier failure among them, ran clean. make mc-long runs a second
       draw (``--seed 2``) and records its failures: with a 2 us step its
       second draw lost one trim run at the release, which runs clean at
       the benches' 1 us step (doc/design-notes.md, entry 42). Both draws
       at 1 us are still to be run in full (signoff/pending,
       mc_long_both_draws).
   * - R29
     - A bench that starts from an operating point never makes the
       transition that its row is about, nor shows which state of a latch
       or of the start-up's hysteresis the nodesets chose; ioff powered the
       macro down with the buffer already off.
     - high
     - Settled benches start from nodesets on every net of the macro
       (benches/settled*.inc, generated by scripts/gen_nodesets.py) and
       accept the operating point only without ngspice's transient
       fallback, with SUA low, the start-up's sense released, a live core
       and every level shifter at the rails that its input asks for
       (``post.py settled``). ioff starts with the buffer on, lets EN_BUF
       fall alone, then drops EN_CORE and EN_BUF together.
     - Benches iq, mc, tc, bufload, psrr, noise, stab, stab_buf, loopstep
       and ioff through ``post.py settled`` (tests/test_post.py feeds it a
       pulling start-up, a dead core, a shifter against its input and the
       fallback); row ioff at every corner after the power-down from the
       buffer on; row iq_after_buffer_off at tt. The output stage's gate
       parking itself belongs to the class-AB stage (R32).
   * - R31
     - The bench plan was not costed: CI took 409 core-minutes on a clean
       clone, against 150 on a 2-core machine.
     - high
     - Benches sized by what they show (doc/design-notes.md, entries 43 to
       46): settled starts, the trim search as the datasheet gives it, the
       staircase on the block, the model's settled terms from DC sweeps.
       The 1 us bound and reltol 1e-4 were measured again and kept, except
       where a bench switches nothing (entry 47).
     - The README prints the CPU and wall time of ``env time -v bash
       .ci/run`` on a clean clone; the design notes keep core-minutes a
       bench beside the plan's budget.
   * - R33
     - The model bench made a run that collapsed once more at a 0.5 us step,
       so CI could pass on a retry that hides a collapse.
     - medium
     - One step a run; a collapse fails the run.
     - Bench model; ``make mc-long`` over two draws.
   * - R34
     - The README's results came from another commit's run than CI's.
     - low
     - The README's figures come from one clean-clone run of a commit
       with the landed circuits and benches, which the README names; the
       datasheet's rows name their runs, and that run gives the same
       figures for every row that CI judges.
     - README, section Results.
   * - R36
     - The documents said that VDDL absent holds the macro off; if VDDL
       falls while on, the shifters keep their state.
     - low
     - Datasheet and README narrowed to power-up, the fall stated.
     - None: no bench removes VDDL from an enabled macro.
   * - first command
     - ``make wake-plot`` rewrote the committed doc/wake.png and printed
       make's ignored errors for the open rows.
     - low
     - It writes build/wake/wake.png and prints one line naming the rows
       that missed; ``make pictures`` refreshes the committed pictures.
     - Makefile.
   * - slow ramp
     - ramp_slow read 0 ms at every corner because VREF settles before VDD
       reaches 2.0 V.
     - low
     - The ramp benches also print the supply level at which VREF stays
       within 1 % (vdd_settled_v), given in the datasheet.
     - Bench ramp_slow; tests/test_post.py checks the figure on a known
       ramp.
