# damlock: the design review table

Each finding of the plan's review (DR-1 to DR-10), of the second review
of the plan (DR-11 to DR-14, cases found by reading the plan) and of the
review of the first loop (RV-1 to RV-6) is named here with the test or run
that covers it, and that run's result. "Not built
yet" means no test covers it today; such an item is also on
`signoff/pending`. Every transistor figure here comes from the schematic
with estimated wire loads: nothing is drawn or extracted yet. A figure
marked (sim) is the bench's figure in the whole sign-off run recorded in
README.md (`.ci/run` in a clean clone, the commit README names); a
figure marked (dev) comes from a run made while the work was done:
`signoff sim` of that bench, or the command named beside it, as the
note cited says. A
"dev deck" figure comes from a development deck named in the note cited.

| DR | finding, in short | covered by | result |
|---|---|---|---|
| DR-1 | band search could leave the target out of fine reach; cal_fail undecidable | rtl/damlock_bsearch.sv; cases M1 to M16 of tests/rtl/tb_damlock_logic.sv; the logic bench (cocotb around the model's analog side, `make logic-bench`): lock at N = 16, 20, 24, three band edges, both end bands at mid and 2 % outside, 5 % beyond each end; the model bench's cold start over N = 16, 20, 24 and 8 target positions across a band step | logic: passes in Icarus (`make rtl-test`) and in the logic bench (sim, failures 0: nearest band every time, lock in it; cal_fail and no lock beyond the range; the end band counted again at its facing fine end); coldstart_us, worst over N = 16, 20, 24 and 8 target positions: 35.5 / 37.1 / 34.0 us at tt / ss / ff (sim, the model bench on its own figures; the same with `python3 -m model tests/cases/model_bench_CORNER.toml`, the figures that bench measured at 1a77ff7), limit 40 |
| DR-2 | 6-bit bank; the DCO's range and band step must fit the kit over corners | `dco` bench at tt, ss, ff on the core's own tap loads (dco_taps): rows dco_low, dco_high, dco_overlap; max_step_pct printed; docs/notes/dco-range.md | rows met at every corner (sim). Budgets not met: f_high at tt 1.667 GHz against the 1.75 GHz budget, top step at ss 3.09 % against 3 % (no row; docs/notes/dco-range.md) |
| DR-3 | one acquisition step breaks bw_acquire; a ladder of gears | the gear ladder in rtl/damlock_dlf.sv, cases C and D of tests/rtl/tb_damlock_logic.sv and case gear_ladder of the logic bench (each shift at a sign change, 11 to 10 to 01 to 00); bw_acquire, bw_track and relock in the model | ladder: passes in Icarus and in the logic bench; bandwidths: the model alone at the tt corner file (`python3 -m model model/corners/tt.toml --bandwidth`) gives bw_acq 3.9 MHz and bw_track 9.9 MHz (over 5; docs/notes/model-track-bandwidth.md), the bench with noise on not built yet (on signoff/pending); relock: see DR-14 |
| DR-4 | the CML fmax must hold after extraction; k fitted on the simulated netlist | `cmldiv` at ss: cml_fmax, cml_current; k from `benches/fit_k.tcl` at tt over a +-30 % tail sweep, on the ip/ netlist the benches simulate; extraction and the test that the committed k is the generator's output | schematic at ss (dev, `signoff sim signoff/damlock.toml cmldiv --corner tt,ss,ff -j 2 --samples 0`): 2.51 GHz, 0.30 mA, against the 2.4 GHz and 0.55 mA targets; k = 1.4576 (`make fit-k`, stored 93/64), residuals within 1.4 % over the tail sweep. Layout, extraction, the k test: not built yet |
| DR-5 | taps need receivers that switch at the crossing; hold must not fight the DCO | dco_rx on every tap (dummies on t1), tap_dummy copies of the CML's input on t2 and t3; cml_div2 AC-coupled to one V_b with an equaliser; rows duty, duty_mismatch, duty_tspc, selfosc_predict | selfosc_predict (dev, RV-12): at most 4.24 % over tt, ss, ff at their own temperatures and at -40 and 125 C, at most 2.16 % over 20 mismatch samples at tt (RV-13); clk_out's duty through dco_rx and outbuf 50.1 to 50.4 % at 0.8 to 1.3 GHz, tt, and 48.7 to 51.9 % at ss and ff at -40 and 125 C (dev deck, docs/notes/dco-rx-cold-supply.md); duty bench not built yet |
| DR-6 | the loss-of-reference detector sat on the wrong clock | LOR timer on gated clk_q from REALIGN (1.5·M), on fb_clk before it (rtl/damlock_lortimer.sv); band-search and SELFOSC windows voided; cases O1 to O12 of tests/rtl/tb_damlock_logic.sv; the logic bench's loss cases in every state (lor_idle to lor_return_phases); the logic fault tests/faults/logic_lor_timer_on_ref.patch (the clk_q timer on ref_clk); lor bench | logic: passes in Icarus and in the logic bench (flag 0.94 to 3.72 reference periods after the first missing edge; no false flag in any case; in holdover the DCO within 0.1 % of 1.2 GHz in the model's analog side); the fault makes the logic bench fail (sim: signoff's faults check caught it; 38 failures by hand on a patched copy, dev); lor bench (transistors) not built yet |
| DR-7 | `early` sampled on the edge that starts the next decision | rtl/damlock_logic.sv captures `early` once on ref_clk's falling edge into the one flop that feeds the loop filter; `bbpd` bench: decision delay at tt, ss, ff (row bbpd_delay, at most 5 ns of the 10 ns half period) | decision delay (sim) 0.63 / 0.84 / 0.47 ns at tt / ss / ff; no wrong sign at 10 ps and more |
| DR-8 | the loop bench measured the sequencer's timers and ran too long | START register bit 1 (straight to START from the operating point) and bit 0 (TRACK at preset codes, no realign); `loop` bench: every run from the operating point, a phase step written into the reference source (fb - ref_in +55 ps at TRACK's first decision, about 113 ps from the lock point at tt; +7 ps until the hold rule was found marginal there, docs/notes/loop-hold-step.md), the calibration run with the product's SELFOSC window (docs/notes/loop-runtime.md) | see RV-1 |
| DR-9 | bandwidth over 5 MHz; fine LSB too coarse | tracking step of two DAC units; 10-bit DAC with a first-order sigma-delta on 10 fractional bits (rtl/damlock_dlf.sv); bw_track in the model | DAC and sigma-delta built and in the loop; fine LSB 93 ppm at tt (over the 60 ppm aimed at, see docs/notes/dco-range.md); bandwidth not built yet (model) |
| DR-10 | the self-oscillation count could wrap at ff | M = 6 in SELFOSC and C saturating at 1023 (tests/rtl/tb_damlock_selfosc.sv; logic-bench cases c_ff_rate, c_dr10_top, c_saturates with a 512-cycle window, c_void_fail); `cmldiv` at ff prints f_osc and the count | passes in Icarus and in the logic bench (ff's 1.397 GHz gives C = 149, 1.6 GHz 170, the 512-cycle window saturates at 1023 with no wrap, four voids set cal_fail); at ff (sim) f_osc 1.397 GHz, C = 149; the chain after the CML divided 1.41 GHz at ff (dev deck) |
| DR-11 | a reference lost before ACQUIRE is never flagged | fb_clk timer in SELFOSC to BAND (docs/logic.md, "Loss of reference"); cases O1 to O7b of tests/rtl; logic-bench cases lor_selfosc, lor_selfosc_slow, lor_decide, lor_start, lor_tspc_en, lor_tspc_sw, lor_tspc_pd, lor_band_first_step, lor_band_late, lor_band_one_edge | flagged in SELFOSC, DECIDE, START, the TSPC states and BAND (logic bench and Icarus); listed misses (on signoff/pending, logic_lor_bias): no flag in BIAS (no clock of the logic but the reference runs there), 4.54 periods with fb at 0.58 of the reference in tests/rtl |
| DR-12 | calibration starts at reset and may use an N written later | a run bit, 0 at reset, holds the sequencer and the clock mux in reset; every register but RUN is written only while run = 0 (cases B and P of tests/rtl/tb_damlock_logic.sv; logic-bench case regs_run1: writes in BIAS, in the band search and in TRACK ignored); the reset test (every output known after reset, logic.reset_unknown) | passes in Icarus and in the logic bench (sim: failures 0, reset_unknown 0); lock now falls at the edge that takes the state out of TRACK (it held one cycle after run was written 0: docs/notes/logic-lock-after-run0.md) |
| DR-13 | no transistor figure checks /4, /5 or the stall | msel codes stated (00 /4, 01 /5, 10 and 11 /6; docs/logic.md, ip/div456.spice); msel and stall retimed on div456's own clock; `div` bench (row div_errors): /4, /5, /6, msel changed mid-run, and stalls at six phases at 300 MHz and 1 GHz | errors = 0 over 188 fb periods at tt, ss and ff (sim) |
| DR-14 | a second loss during relock is hidden by the sticky lor | every loss returns the relock to HOLD and sets lor2 (docs/logic.md); cases O11 and O12 of tests/rtl; logic-bench cases lor_hold_qualify, lor_relock_gear01, lor_return_phases; relock_us in the model bench | each loss seen within one period and the relock restarts (Icarus, logic bench); relock_us, worst over N = 16, 20, 24, 8 target positions and 8 return phases: 5.46 / 7.02 / 5.00 us at tt / ss / ff (sim, the model bench on its own figures; the same with `python3 -m model tests/cases/model_bench_CORNER.toml`; 7.44 us at ss over 32 phases, dev), limit 10. At ss it was 16.3 us until REALIGN's stall at N = 20 was released on the rising edge (a false slip after REALIGN: docs/notes/logic-relock-ss.md) |
| DR-15 | with the chain's clock stopped long enough for leakage to settle (IDLE), the TSPC flops of tspc_div2 and div456 sit at mid-rail and draw crowbar current | found with `tclsh benches/dev/chain_op.tcl ff 125` (docs/notes/cmldiv-chain-op.md): the chain deck's operating point without a stated state draws 0.925 mA from the main supply at ff 125 C against 0.579 mA with it, about 0.35 mA through tspc_div2 and div456 | not built yet: no row bounds the current in IDLE and no bench measures it; neither a keeper nor a reset of the chain in IDLE was tried (a keeper would load the nodes that set the chain's speed); on signoff/pending as idle_tspc_midrail. Since a29e921 tspc_div2 after the mux is held in IDLE (its enable on mux_rst_n; docs/notes/loop-runtime.md, "The ff cost, third attempt"); div456 is not (its clock, clk_q, now stands high in IDLE), and the IDLE current was not measured |
| RV-1 | the loop bench could not reach the corners | every run from the operating point (logic preloaded at the operating point, `logic::deck -preload`); `set xtrtol=7` (ngspice had cut trtol to 1 for the XSPICE bridges: 3.3 against 1.2 s of one thread a ns); the tracking run with its phase step written into the reference; docs/notes/loop-runtime.md, docs/notes/ci-budget.md | tracking run (sim, 84 tracking cycles): tt phase_pp 19.2 ps, ratio 24.0004, a 70.7 ps step first within 10 % of the lock point after 8 cycles, then a swing to -78 ps and back over some 40 cycles (docs/notes/loop-runtime.md, "Rerun with the logic in full"); ss 7.4 ps, 24.0002, a 71.9 ps step settled in 35 cycles; every run at tt and ss under 20 minutes of one thread; calibration run at tt: C 129, CML. At ff the deck costs 1.89 s a ns (2.67 before dco_rx's copy driver was loaded), so the bench makes no tracking run there (open, on signoff/pending). README.md holds the whole run's figures |
| RV-2 | preset codes from a deck without the core's tap loads | dco_taps subcircuit shared by damlock_core and the code search; code search at the loop's 40 ps step; the tracking run's first pass T1 at START's end, at the preset codes, whose free frequency sets the tracking run's reference period (N over it), so that T2 starts TRACK at the DCO's own frequency (docs/notes/loop-dco-codes.md, docs/notes/loop-runtime.md) | at tt the core and the search agree to -287 ppm at 40 ps (+0.9 ppm at 10 ps, dev); the tracking run's reference within 0.5 % of 50 MHz (tt +1094 ppm, ss -2496 ppm), T2's own read of the DCO within 81 ppm of 24 times it (`signoff sim signoff/damlock.toml loop --corner tt,ss -j 2`, docs/notes/loop-runtime.md) |
| RV-3 | mirrors too small to match | bias cell: 20 uA core on large devices, an 80 uA reference diode of the users' unit, mult on every mirror array (docs/notes/bias-matching.md) | CML current over the 10 samples at tt: sigma/mean 1.5 % (12.6 % before), worst prediction error 9.9 % (11.6 % before) (dev); Pelgrom sums 1.5 to 1.9 % |
| RV-4 | install steps and records | `.ci/run` installs the pinned packages of requirements.txt (numpy, scipy, pytest, matplotlib, cocotb), installs tcl where tclsh is missing, names a missing ngspice with d_cosim (a smoke deck), signoff or kit; notes name runs by commands | `.ci/run` on a clean clone (README.md) |
| RV-5 | the logic's fastest clock is not the one the flow times | clk_q gated until REALIGN (at the band found; REALIGN's stall would stop the fb_clk timer, so the clk_q timer takes over there, one stage before ACQUIRE), loss timers on fb_clk before it; SDC at the fastest rates | gate: no gated clk_q edge before REALIGN in any case of `make rtl-test` or of the logic bench (a check of every cycle); flow and SDC not built yet (on signoff/pending) |
| RV-6 | a layout fault no check can see | a via or tail contact left out in the drawn divider, its entry rebuilding the layout | not built yet (nothing is drawn); on signoff/pending |
| RV-7 | every code change that turns a DAC segment on pulls its charge out of vtop (off current dumped into VSS, binary MSBs) | the off current into a dump node that a follower and a one-pole loop hold at vtop's voltage, thermometer MSBs (commits cffadfa, c1c9b86; docs/notes/dco-dac-dump.md, docs/notes/dco-dac-step-overshoot.md); bench `dac`, row carry_kick_lsb | met: 0.16 / 0.27 / 0.11 LSB at tt / ss / ff (`signoff sim signoff/damlock.toml dac --corner tt,ss,ff -j 3` at c1c9b86; 27.3 LSB at tt before), and at the ends CI does not run 0.79 at ss -40 C and 0.09 at ff 125 C (`... dac --corner ss --at temp=-40`, `... --corner ff --at temp=125`). In the whole `.ci/run` at c49c39c (sim, clean clone): 0.16 / 0.27 / 0.11 LSB at tt / ss / ff |
| RV-8 | the proportional step settles over tens of nanoseconds | the regulated local line (tau 3.3 ns from the sizes at tt) and the follower dump node (the first attempt's slow dump node overshot at ss, docs/notes/dco-dac-step-overshoot.md); bench `dac`, row prop_settle_pct; the model bench's control delay | met at the locked corners: 95.7 / 94.5 / 99.9 % at tt / ss / ff (the same run at c1c9b86; 76.0 % at tt before), 98.5 % at ff 125 C; **missed at ss -40 C: 88.8 %** on the gear-11 step, with three recorded attempts (90.06, 88.4, 88.8 %), on signoff/pending (dac_prop_settle_cold), open there. The model bench's control delay is positive at every corner again: 0.78 / 0.67 / 0.92 ns (`signoff sim signoff/damlock.toml model --corner tt,ss,ff -j 3` at c1c9b86); the loop at ss locks (10.6 ps, `... loop --corner tt,ss -j 2` at cffadfa). In the whole `.ci/run` at c49c39c (sim): prop_settle_pct 95.7 / 94.5 / 99.9 %, control delay 0.78 / 0.67 / 0.92 ns, cold start 34.18 / 34.70 / 34.20 us, relock 5.28 / 5.50 / 5.14 us; lock and count met at tt (26.1 ps, 24.0008) and ss (8.96 ps, 23.9996), the tt run starting 300 ppm slow and still pulling in at its end (docs/notes/loop-runtime.md, mended in the bench at 38c6b9f) |
| RV-9 | the tracking gear is twice as wide as the specification allows (bw_track 10.2 MHz at the tt figures, a two-cycle latency) | bw_track and bw_acquire from the noise estimate | open, not built: the noise estimate and the bandwidth rows are on signoff/pending (damlock:spec:jitter, bw_acquire, bw_track); the tracking step is unchanged |
| RV-10 | the DCO's frequency at fixed codes rises about 0.2 % a degree; the range rows fail at the temperature ends | the bias cell's temperature-compensated DCO line vbp (a PTAT and a CTAT loop; docs/notes/dco-header-tc.md); `dco` bench at tt, ss, ff and at -40 and 125 C: rows dco_low, dco_high, dco_overlap with `at`, project row drift_pct (docs/notes/dco-range.md) | drift at fixed codes 0.42 / 1.90 / 0.93 % at tt / ss / ff (limit 5; dev, `signoff sim signoff/damlock.toml dco --corner tt,ss,ff`); the range rows met at both temperature ends at every corner (dev). In the whole run at cb68ded (sim): drift_pct at most 1.91 % (ss), the range rows met at both temperature ends at every corner. Bias cell power 0.318 mW at ff, over its 0.3 mW budget (no row). In that run the loop at ss did not settle in its 84 tracking cycles: up at every cycle, slewing from a start 85 ppm slow (docs/notes/loop-ss-slew.md, on signoff/pending). In the whole `.ci/run` at c49c39c (sim, with the DAC of c1c9b86): drift_pct 1.10 / 0.15 / 1.29 % at tt / ss / ff; dco_low at most 0.734 GHz (ff 125 C), dco_high at least 1.406 GHz (ss 125 C), overlap at least 103.6 % (ss 125 C), all met |
| RV-11 | the loop at ff cannot be run; some node has no DC path worth the name | lock and count at ff in CI; the ff Newton trap found by the profile deck (`tclsh benches/dev/profile.tcl ff ip VARIANT`, `benches/dev/dco_newton.tcl`, `rx_newton.tcl`, `chain_newton.tcl`; docs/notes/loop-runtime.md, "Where the time goes"); the cmldiv chain deck's operating point (`tclsh benches/dev/chain_op.tcl CORNER TEMP`, docs/notes/cmldiv-chain-op.md); the divider after the mux held in reset (ip/damlock_core.spice xtsq, en = mux_rst_n; docs/notes/loop-runtime.md, "The ff cost, third attempt"); the loop at ff by the specification's two-run form (benches/loop.tcl runs S and P, benches/lib/settle.tcl; docs/notes/loop-two-run.md) | in part. The loop runs at ff in CI by the two-run form: run S (behavioural oscillator and dividers fitted at the corner, the detector and the logic as in the product, 10 ps limit) gives the lock figures, run P (ten tracking cycles on transistors from T1's read) the count and the correction's sign; in the development run `signoff sim signoff/damlock.toml loop --corner tt,ss,ff -j 3` at dad048e (dev): S 14.57 ps, 3.96 ps rms, a 73.4 ps step settled in 18 cycles; P 23.9990, nine up decisions and a +188 ppm step of the DCO. The ff trap in part: outd's wire (a2d7cf2: 4.06 -> 2.63 s a ns) and xtsq held in reset, which spares the ff operating point ngspice's transient op (ff/tt 1.46 to 1.72 over four pairs of profile runs, target 1.5, not reliably met; signoff/pending loop_cost_target). ymux stays at 3 fF (the mux's comment of 20 fF was the one out of line; since 033fc2e it says the NAND is sized for up to 20 fF and the core's wire estimate is 3 fF). The cmldiv chain deck's shunt is gone (a18d3c2). In the whole `.ci/run` at a69e09b (sim): lock and count met at ff by the two-run form, S 14.57 ps (3.96 ps rms), 24.0001, held at cycle 28; P 23.999, 9 up and 0 down decisions, the DCO +188 ppm, 9.43 mW; the ff chain 36 minutes of the run's 58. Since a813c5e the two-run form serves at every corner, and run P starts 80 ps late of S's lock point: `signoff sim signoff/damlock.toml loop --corner tt,ss,ff -j 3` at a813c5e (dev), ff: S 14.57 ps, 24.0001; P 9 up and 0 dn, a step of +142.7 ppm (prop_track_ppm 141.7), 23.9973, 9.42 mW. In the whole `.ci/run` at 4e62c91 (53 minutes 10 s; docs/notes/ci-budget.md): ff S 14.57 ps, 3.96 ps rms, held at cycle 28; P 23.9973, 9 up and 0 dn, +142.7 ppm, 9.42 mW; the ff chain 33 minutes. At ff run P's DCO ran 245 ppm slow of the reference before TRACK (T1''s read is taken while the DCO still drifts), so over its ten cycles fb moved away from lock, +60 to +97 ps, though the correction had the right sign (+142.7 ppm; docs/notes/loop-two-run.md; signoff/pending loop_p_start_ff). Since 1088108 run P reads the DCO's free frequency in its own START and moves its reference to it (benches/lib/loopmeas.tcl lm::place, with tests): `signoff sim signoff/damlock.toml loop --corner ff --out build/rule_ff` at 1088108 (dev): P's read -121 ppm, fb - ref_in +35.9 ps at TRACK's first decision and -18.4 ps ten cycles on, toward S's lock point (-33.5 ps); 9 up and 0 dn, +165.2 ppm, 24.0065, 9.42 mW; loop_p_start_ff leaves signoff/pending. In the whole `.ci/run` at 49076fd (69 minutes 52 s; docs/notes/ci-budget.md) (sim): ff S 14.57 ps, held at cycle 28; P 24.0065, 9 up and 0 dn, +165.2 ppm, 9.42 mW, fb - ref_in +35.9 to -18.4 ps over the ten cycles, toward S's lock point; the ff chain 53 minutes, ending the run |
| RV-12 | at slow and cold the converter never switches on the self-oscillation | cml2cmos's input pair AC-coupled (MIM) and biased at 0.65 VDD through res_high_po (docs/notes/cml-converter-cold.md); `cmldiv` at every corner and at -40 and 125 C (row selfosc_predict with `at`); the chain deck's 1 GOhm shunt for its operating point (docs/notes/cml-selfosc-mismatch.md) | the chain counts at all nine corner and temperature pairs; selfosc_predict at most 4.24 % (ss -40 C), limit 15 (dev, `signoff sim signoff/damlock.toml cmldiv --corner tt,ss,ff -j 2 --samples 0` and, for ff 125 C, `--corner ff --at temp=125`; sim: 4.24 % at ss -40 C in the whole run at cb68ded) |
| RV-13 | over mismatch the self-oscillation moves five times more than fmax | the sensitivities (`CML_SENS_FMAX=1 tclsh benches/cml_sens.tcl`); a long, unequal clock pair and a weak tracking pair in cml_latch; k refit (`make fit-k`: 1.4576, K_RESET 93); row selfosc_predict_mismatch over 20 samples (docs/notes/cml-selfosc-mismatch.md) | sigma(f_osc) estimate 0.92 % (8.54 % before); over 20 samples at tt the prediction error is at most 2.16 % (19.48 % before), limit 15 (dev, `signoff sim signoff/damlock.toml cmldiv --corner tt --samples 20 -j 4`; sim: 2.16 % in the whole run at cb68ded); cml_fmax at ss 2.51 GHz (3.43 before; at least 1.8, DR-4's target 2.4) |
| RV-14 | the core costs twice what it did; the loop's chain sets CI's wall time | the profile (`tclsh benches/dev/profile.tcl CORNER ip VARIANT`, `profile_table.tcl`; docs/notes/loop-runtime.md, "Where the time goes"): at tt and ss the 40 ps limit sets the points and the cost follows the device count, the DAC the largest block; the thermometer decode moved into the logic (rtl/damlock_dlf.sv registers seg[15:1]; dco_dac 325 devices against 417, damlock_core 1128 against 1199; tests/rtl/tb_damlock_dacsel.sv; docs/notes/dco-dac-decode-in-logic.md) | open, three attempts recorded (signoff/pending loop_cost_target): the decode in the logic, 0.93 side by side against 1ca28a3 (`tclsh benches/dev/profile.tcl tt ip base` beside `... tt ../old/ip base`); the KLU solver in the loop, dco, dac and model decks, 26 % off the analysis at tt and 15 % at ff (about 0.69 by the two ratios; the dac, model and dco benches' figures at tt unchanged within their spread, docs/notes/loop-runtime.md, "The solver"); xtsq held in reset (tt within 2 %, ff/tt 1.46 to 1.72). The target 0.6 is not met: the cost follows the device count and no smaller circuit was designed. T2 stops 20 cycles after its error holds (at tt held at 20, 40 cycles, 1182 simulated ns at 1.07 s a ns with KLU, dev run at dad048e). In the whole `.ci/run` at a69e09b (57 minutes 59 s, alone on the machine, within the 75-minute aim; docs/notes/ci-budget.md): T1 0.79 s a simulated ns at tt and 1.49 at ff, T2 1.07 at tt, on a machine shared with the other benches. In the whole `.ci/run` at 4e62c91 (53 minutes 10 s, the two-run form at every corner): T1 0.79 s a simulated ns at tt and 1.23 at ff, run P 1.15 and 1.20; the loop's tt chain 25 minutes (32 at a69e09b) |
| RV-15 | the loop's step limit adds phase error at every code change; the tt lock wanders 20 ps | the convergence run on a replay of the core (`tclsh benches/dev/replay.tcl run tt LIMIT SEQ NAME`; docs/notes/loop-step-limit.md): a synthetic window at 40, 16, 8, 4 ps, the same with its codes held, and T2's recorded window at 40, 16, 8 ps; phase_rms_ps printed by the loop bench; T2's code nets kept in runt2.txt | open: the rule is not reached at 2 ps either (4 to 2 ps moves phase_pp_ps 0.155 ps, 8 to 4 ps 0.17; `tclsh benches/dev/replay.tcl table synth4 synth2`, docs/notes/loop-step-limit.md), a floor near 0.15 ps that points at the Newton tolerance (not tried); T2 at tt and ss stays at 40 ps, its lock figures partly numerical; at ff the lock figures come from run S at 10 ps, whose trajectory moves under 0.004 ps when the limit is halved up to a decision at the detector's balance (docs/notes/loop-two-run.md); the same wander made T2's hold rule (10 errors within 10 % of the step) and step_response's slew test marginal at tt from a +7 ps start (a 50 ps step): T2 now starts at +55 ps, held at cycle 25 at tt and 38 at ss, lock 8.60 and 12.02 ps (`signoff sim signoff/damlock.toml loop --corner tt` and `--corner ss`; +40 ps failed the slew test at tt on a 13.9 ps drift; docs/notes/loop-hold-step.md). The whole `.ci/run` at a69e09b gave the same holds (25 at tt, 38 at ss) and lock figures. The tolerance runs (`REPLAY_OPTIONS="reltol=1e-5" tclsh benches/dev/replay.tcl run tt LIMIT build/dev/replay/synth.seq NAME`, docs/notes/loop-step-limit.md, "The tolerance runs"): with reltol 1e-5 halving 8 to 4 ps moves phase_pp_ps 0.004 ps, the rule met at 8 ps on the synthetic window; reltol 1e-4 at 4 ps moves it 0.005 ps from the default (the floor is the step's error control); not yet in any bench (about 3.5 times the 40 ps cost; the two-run form at tt and ss needs run P mended first, docs/notes/loop-two-run.md). Since a813c5e the loop bench runs the two-run form at every corner (the rule's 8 ps with reltol 1e-5 would take the whole transistor run some 60 minutes of one thread a corner): the lock figures come from run S at 10 ps, where halving to 5 ps moves the trajectory by at most 0.0095 ps over all 63 cycles at ss (`tclsh benches/dev/settle.tcl ss ... 10 h10` and `... 5 h5`, docs/notes/loop-two-run.md) as by 0.0016 ps at tt and up to a decision at the balance at ff; run P (count, correction, power) stays at 40 ps (signoff/pending loop_step_limit); at ss a tipped decision moves run S's lock point by some 17 ps between runs whose parameters differ by their rounding, a wander of the loop's own that the noise work must explain. Run P at the rule's setting (8 ps, reltol 1e-5, with T1 and T1' at it: `DAMLOCK_LOOP_TMAX_PS=8 DAMLOCK_LOOP_RELTOL=1e-5`, docs/notes/loop-step-limit.md, development runs at a813c5e): 24.0034 / 24.0032 / 24.0038 at tt / ss / ff, 9 up and 0 dn at each, +138.6 / +90.5 / +164.7 ppm, against CI's 40 ps 24.0062 / 24.0035 / 23.9973 and +131.6 / +75.7 / +142.7 ppm in the whole `.ci/run` at 4e62c91; the chain 87 / 64 / 100 minutes of one thread, so CI keeps 40 ps for run P. Since 1088108 run P runs at the rule's setting: 8 ps, reltol 1e-4 up to its pause in START and 1e-5 from it (a tolerance set in a paused run acts on resume), every figure of run P after the pause; it reads its own free frequency there, so T1' is not run, and T1 runs at 8 ps with reltol 1e-4 (at the default tolerance it stopped at ff at 30 ns, docs/notes/loop-two-run.md): `signoff sim signoff/damlock.toml loop --corner CORNER --out build/rule_CORNER` at 1088108 (dev): 24.0051 / 24.0054 / 24.0065 at tt / ss / ff, 9 up and 0 dn at each, +138.9 / +91.5 / +165.2 ppm, the chain 44 / 39 / 51 minutes on a machine at load 4 to 6 (docs/notes/loop-step-limit.md, "Run P at the rule's setting in the bench"). In the whole `.ci/run` at 49076fd (sim): run P at 8 ps and reltol 1e-5 at every corner, 24.0050 / 24.0053 / 24.0065, 9 up and 0 dn at each, +139.0 / +89.8 / +165.2 ppm; the lock figures from run S at 10 ps (12.09 / 5.71 / 14.57 ps). loop_step_limit has left signoff/pending |
| RV-16 | a low binary carry hands over late | the selects of the thermometer segments from one bank of flops in the logic, through the binary bits' own path in the DAC (docs/notes/dco-dac-decode-in-logic.md); the dac bench's toggles 31 <-> 32 and 63 <-> 64 once a reference period against the lower code held, at T/100 (a halving test to T/200 moved single windows by at most 0.016 ps): carry_alt_31_pct, carry_alt_63_pct and the row carry_alt_pct (benches/measure.py alternation, tests/test_measure.py; docs/notes/dco-dac-carry-timing.md). On a DAC-alone deck every bit of 16 units or more switched 0.30 ns after its edge, on and off alike: what remained was charge (each switch finger couples about 0.17 fC into iout, the same per unit of current only from fine4 up); charge dummies on fine0..fine2 hand it back | in part: carry_alt_pct 15.1 / 24.2 / 16.3 % at tt / ss / ff (+26.1 % at tt before the dummies), carry_kick_lsb 0.080 / 0.072 / 0.034 LSB, prop_settle_pct 95.75 / 94.28 / 99.92 % (`signoff sim signoff/damlock.toml dac --corner tt,ff -j 2` and `--corner ss` at fc86a36). Missed at ss: a toggle with no carry already reads 17 to 18 % short there, the DCO's own response to a code change (signoff/pending). In the whole `.ci/run` at a69e09b (sim): carry_alt_pct 15.2 / 24.2 / 16.2 %, carry_kick_lsb 0.068 / 0.072 / 0.059, prop_settle_pct 95.7 / 94.7 / 99.9 % at tt / ss / ff |
| RV-17 | the cmldiv bench fails a sample whose chain divides exactly | the chain run reads CML periods in each fb period from the periods themselves (benches/measure.py periods_within; known-answer tests with fb edges within 0.2 ps of the CML's; docs/notes/cmldiv-chain-op.md) | met on the known-answer tests; `signoff sim signoff/damlock.toml cmldiv --corner tt --samples 0` reads 12.00 in every fb period; the failing sample's draw was not rerun |
| RV-18 | the loop bench cannot run at the ends of the temperature range | T1' corrects the fine code from T1's own read where it is more than 0.1 % from 1.2 GHz (benches/lib/loopmeas.tcl lm::correct_fine, with tests); the crossings (docs/notes/crossings.md) | in part: ss at -40 C locks (`signoff sim signoff/damlock.toml loop --corner ss --at temp=-40`: 20.7 ps, 24.0005, on the end of a 28-cycle settling); ff at 125 C reached no lock point in 48 cycles (`DAMLOCK_LOOP_AT_FF=1 signoff sim signoff/damlock.toml loop --corner ff --at temp=125`). Again at 0b64744 (docs/notes/crossings.md): ff at 125 C locks by the two-run form (`signoff sim signoff/damlock.toml loop --corner ff --at temp=125`: run S 9.77 ps, 3.00 ps rms, held at cycle 33; run P 23.9987, 9 up and 0 down decisions, the DCO +54.8 ppm); ss at -40 C reached T2's cap from the +55 ps start (+91 ps at TRACK, still slewing at cycle 50; signoff/pending loop_ss_cold). At a813c5e, by the two-run form, ss at -40 C locks (`signoff sim signoff/damlock.toml loop --corner ss --at temp=-40 --out build/cross_ss_m40`: run S 12.35 ps, 3.85 ps rms, held at cycle 38; run P 24.0043, 9 up and 0 dn, the DCO +200.8 ppm; docs/notes/crossings.md); loop_ss_cold left signoff/pending. Both crossings lock. ff at 125 C again with run P 80 ps late (`signoff sim signoff/damlock.toml loop --corner ff --at temp=125 --out build/cross_ff_125` at cebca02): S 9.77 ps, held at cycle 33; P 24.0005, 9 up and 0 dn, +174.5 ppm, its phase within 68 to 84 ps over the ten cycles (the DCO 148 ppm slow of T1's read before TRACK). With run P at the rule's setting and placing its own reference (`signoff sim signoff/damlock.toml loop --corner ss --at temp=-40 --out build/cross2_ss_m40` and `--corner ff --at temp=125 --out build/cross2_ff_125` at 831c2c2, dev; docs/notes/crossings.md): ss -40 C S 12.27 ps, P 24.0049, 9 up and 0 dn, +179.5 ppm, 4.78 mW; ff 125 C S 9.77 ps, P 24.0053, 9 up and 0 dn, +81.6 ppm, 10.19 mW; at both, run P's phase moves toward S's lock point |
| RV-19 | clk_out and cmos_b had no edge at -40 C, 1.71 V: dco_rx's pfet stack lacked overdrive | low-Vt pfet tails in dco_rx (docs/notes/dco-rx-cold-supply.md); txclk bench: clkout_follow, tspc_follow at -40 and 125 C | 0.36 % and 0.39 % (sim, `.ci/run` at d0a8c10) |
