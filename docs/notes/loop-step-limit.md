# loop: the step limit of a deck of the loop's kind (convergence run)

The rule (architecture.md, from RV-15): a deck of the loop's kind takes its
time step limit from a convergence run on a window with code changes in it,
the limit at which halving it moves the phase figures by less than a tenth
of the tracking step that bw_track ≤ 4 MHz needs: about 1 ps a cycle at
tt, so 0.1 ps. The loop bench runs at 40 ps (21 steps a 1.2 GHz cycle).

## The deck: benches/dev/replay.tcl

The whole damlock_core on transistors, as the loop bench's decks hold it
(benches/loop.tcl's deck_text, bench::core_lines: the 500 fF output load,
the reference a PULSE clock of 100 ps edges behind 50 Ohm), with the
logic left out: every control net of the core is driven through
logic_drv, the kit-inverter driver that benches/lib/logic.tcl puts after
each dac_bridge, from a PWL source with the dac_bridge's 50 ps edges.
band is held; fine0..fine9, up, dn and gear follow a code sequence, one
row a reference cycle, each change a fixed lag after the reference's
source edge; the other controls are held as in TRACK in CML mode, N = 24,
msel 10. dco_en and mux_rst_n are 0 at the DC operating point (taken at
the first row's codes) and rise once. With no XSPICE 'A' device in the
deck, trtol stays at 7, as the loop deck gets it with `set xtrtol=7`. The
only thing that changes between the runs of one sequence is the `.tran`
step limit. Left out, as a development deck for one measurement may: the
logic (d_cosim and its bridges), which in the loop deck loads none of the
core's nets.

The replay is open-loop. At each step limit the DCO runs at that limit's
own frequency (mean frequency below), so fb - ref_in ramps across the
window at a slope the loop would take up with its integral (and at the
step limit of the code search, which sets the preset codes). The phase
figures are therefore given twice: as measured, and detrended (less their
least-squares line over the cycle index: a constant phase and a constant
frequency offset removed), and the rule is applied to the detrended ones
and to the largest per-cycle difference of the detrended fb - ref_in
against the finest run. Figures (benches/measure.py `window` and `wdiff`):
fb - ref_in at the reference edges that end the window's 20 cycles (the
edges the loop bench's last-20 figures read), phase_pp_ps (max - min),
phase_rms_ps (about the mean), the DCO's mean frequency over the 20
periods from t3p - t3n, and the cost from `rusage all` (transient
analysis seconds, accepted and rejected time points, transient
iterations). Every run ran beside other ngspice runs on the machine (load
average 9 to 11 on the 8 cores), so the seconds a simulated ns are those
of a loaded machine; their ratios between limits are the figure to carry.

Lead-in: the DCO starts from the operating point, and its frequency
settles within 0.03 % some 80 ns after the start (loop-runtime.md). Each
sequence has 6 rows of lead-in before its 20-row window, so the window
begins 120 to 130 ns after the DCO starts.

## Synthetic sequence (tt)

Band 52, fine from 407.40: the tracking gear's integral (1/16 LSB a
decision) and first-order sigma-delta as rtl/damlock_dlf.sv computes them,
on a fixed ten-cycle pattern of decisions (+-+-++-+--), up or dn from each
decision, gear 00: fine toggles 407 ↔ 408 and up/dn change at almost every
edge. Reference period 19.97819 ns (the tracking run's at 1.20131 GHz),
codes changing 350 ps after each reference source edge (the replay's up
net then crosses 409 ps after ref_in's crossing). In this set the DCO
started at 19.23 ns (a start line), and fb's edges fell 5.86 ns before
ref_in's, so the codes changed some 6.2 ns after each fb edge rather than
0.4 ns as in lock.

| step limit, ps | phase_pp_ps | phase_rms_ps | phase_pp_ps detrended | phase_rms_ps detrended | mean frequency, GHz | largest per-cycle difference from 4 ps, detrended, ps | points | rejected | transient iterations | s a simulated ns |
|---|---|---|---|---|---|---|---|---|---|---|
| 40 | 16.81 | 4.97 | 9.54 | 2.31 | 1.201371 | 4.69 | 16123 | 2246 | 100164 | 1.57 |
| 16 | 1522.39 | 462.34 | 5.22 | 1.67 | 1.206153 | 1.17 | 33597 | 724 | 151803 | 2.08 |
| 8 | 1787.84 | 542.89 | 4.19 | 1.21 | 1.207003 | 0.19 | 66248 | 0 | 247880 | 3.58 |
| 4 | 1857.81 | 564.10 | 4.02 | 1.20 | 1.207226 | 0 | 132088 | 0 | 426537 | 6.77 |

(526.4 simulated ns a run; the measured spread and rms at 16 ps and
below are the ramp of the DCO's own frequency, 80 to 98 ps a cycle
against the reference.) Halving, from `replay.tcl table synth40 synth16
synth8 synth4`:

| from, to | phase_pp_ps moves (detrended) | phase_rms_ps moves (detrended) | largest per-cycle difference (detrended) | mean frequency |
|---|---|---|---|---|
| 40 -> 16 ps | 4.32 ps | 0.64 ps | 4.84 ps | -3965 ppm |
| 16 -> 8 ps | 1.02 ps | 0.47 ps | 1.35 ps | -704 ppm |
| 8 -> 4 ps | 0.17 ps | 0.008 ps | 0.19 ps | -185 ppm |

By the rule the limit is not yet reached: from 8 to 4 ps phase_rms_ps
moves 0.008 ps but phase_pp_ps 0.17 ps and single cycles up to 0.19 ps,
over the 0.1 ps. Each halving from 16 ps cut the per-cycle difference
about seven times (1.35, then 0.19 ps); if that held once more, 4 to 2 ps
would move them some 0.03 ps and 4 ps would meet the rule, but no 2 ps
run was made (at about twice the cost of 4 ps, some two hours of one
thread on the loaded machine), so that is an extrapolation, not a
figure.

The detrended errors of the 16, 8 and 4 ps runs follow the decisions'
pattern (cycles 4 to 9 about +1.5 ps, 10 to 13 about -2 ps at 8 ps); a
second-order fit takes no more than 0.02 ps off their spread, so they are
not the DCO's start-up drift. The 40 ps run's errors do not follow it:
single cycles jump by 6 to 8 ps against their neighbours (cycle 3: -5.8
ps where 8 ps gives -1.2). The DCO's frequency moves with the limit as
RV-15 found on the DCO alone: 0.47 % slower at 40 ps than at 4 ps.

## The same deck with the codes held (tt)

The synthetic sequence with every row its first (407, up; `replay.tcl
hold`): no code changes at all, so a circuit without numerical error would
give a straight ramp.

| step limit, ps | phase_pp_ps | phase_rms_ps | phase_pp_ps detrended | phase_rms_ps detrended | mean frequency, GHz | largest per-cycle difference from 8 ps, detrended, ps | points | rejected | transient iterations | s a simulated ns |
|---|---|---|---|---|---|---|---|---|---|---|
| 40 | 43.79 | 12.97 | 12.01 | 2.79 | 1.201441 | 6.40 | 15962 | 2211 | 99465 | 1.66 |
| 8 | 1820.77 | 552.70 | 0.66 | 0.15 | 1.207099 | 0 | 66099 | 0 | 247581 | 3.55 |

At 40 ps the whole core's fb wanders by 12 ps (detrended, 2.8 ps rms)
with its codes held, single cycles moving by up to 7.7 ps against their
neighbours; at 8 ps the same deck holds within 0.66 ps (0.15 ps rms).
Where it arises was read once from the same waveforms with a few lines
of NumPy over benches/measure.py's crossings (not kept in the project;
the DCO's t3p - t3n edge nearest each fb edge in the window, every
24th): at 40 ps those DCO edges wander 6.2 ps about their own
line, and the delay from each to fb's edge (the divider chain from
cml_div2 to div456) 9.0 ps peak to peak; at 8 ps 0.64 and 0.10 ps. So at
40 ps both the DCO in the core and the chain after it add numerical
phase, with no code change at all, and they add about as much as the
synthetic codes' changes do: the wander of the loop's lock at 40 ps
(RV-15: 20.3 ps, 5.97 ps rms at tt) is not set by the code changes alone.

## Recorded sequence (tt)

The window: the last 20 cycles of the loop bench's tracking run T2 at tt
and the 6 before them, from a run of `signoff sim signoff/damlock.toml
loop --corner tt` with benches/loop.tcl as changed to keep the code nets
(fine0..fine9, up, dn, gear0, gear1 at the core's pins) in runt2.txt
(cd04381, not yet on the main line; preset band 52, fine 395 after T1's
correction; reference period 20.001767 ns; 40 ps step limit). Read half
a period after each reference edge (`replay.tcl extract`): fine toggles
394 ↔ 395, dn on 18 of the 26 cycles, gear 00; up and dn crossed 383 ps
after ref_in's edges there, and 384 ps in the replay. That run's own
figures over the same 20 cycles: phase_pp_ps 13.94, phase_rms_ps 3.70,
the DCO at 1.199862 GHz, lock_point_ps -46.3. In the replay fb's edges
fell some 790 ps after ref_in's at 40 ps (the start placement was
measured at fine 407 and a 19.978 ns reference), so the codes changed
about 0.4 ns before fb's edges rather than 0.4 ns after.

| step limit, ps | phase_pp_ps | phase_rms_ps | phase_pp_ps detrended | phase_rms_ps detrended | mean frequency, GHz | largest per-cycle difference from 8 ps, detrended, ps | points | rejected | transient iterations | s a simulated ns |
|---|---|---|---|---|---|---|---|---|---|---|
| 40 | 16.71 | 6.02 | 18.29 | 3.88 | 1.199908 | 7.64 | 16382 | 2223 | 101508 | 1.27 |
| 16 | 1499.70 | 456.76 | 7.61 | 2.22 | 1.204635 | 1.27 | 34204 | 765 | 154334 | 2.18 |
| 8 | 1764.12 | 537.46 | 8.32 | 2.37 | 1.205482 | 0 | 67460 | 0 | 252255 | 3.49 |

(536.2 simulated ns a run.) Halving, from `replay.tcl table rec40 rec16
rec8`: 40 -> 16 ps moves phase_pp_ps by 10.68 ps and phase_rms_ps by
1.67 ps (detrended), single cycles by up to 8.64 ps, the mean frequency
-3924 ppm; 16 -> 8 ps by 0.71 ps and 0.15 ps, single cycles by up to
1.27 ps, -703 ppm. No 4 ps run of this window was made (about an hour of
one thread on the loaded machine, past the time this work had). At 40 ps
the replay spreads 16.7 ps where the closed run it replays spread 13.9 ps
over the same cycles; at 16 and 8 ps the detrended spread is 7.6 and
8.3 ps, so in this window the lock's own wander (the codes' pattern)
is some 8 ps peak to peak and 2.3 ps rms, and the 40 ps deck roughly
doubles it. At 16 and 8 ps the DCO's own frequency took fb's edges 1.4
to 2.9 ns ahead of ref_in's over the window (open loop), so there the
codes changed some 1.8 to 3.3 ns after fb's edges.

## The 2 ps run (synthetic sequence)

`tclsh benches/dev/replay.tcl run tt 4 build/dev/replay/synth.seq
synth4` and `... run tt 2 ... synth2` (the sequence remade by the synth
command below), then `tclsh benches/dev/replay.tcl table synth4 synth2`;
the two runs together on the machine beside four to eight other ngspice
runs (load average 4 to 9), SPARSE as before:

| step limit, ps | phase_pp_ps detrended | phase_rms_ps detrended | mean frequency, GHz | largest per-cycle difference from 2 ps, detrended | points | iterations | s a simulated ns |
|---|---|---|---|---|---|---|---|
| 4 | 4.04 | 1.18 | 1.207226 | 0.14 ps | 132088 | 422024 | 4.66 |
| 2 | 3.89 | 1.19 | 1.207282 | 0 | 263720 | 793463 | 8.56 |

The 4 ps run repeats the earlier one within 0.02 ps (4.02 and 1.20 ps,
1.207226 GHz). From 4 to 2 ps phase_pp_ps moves 0.155 ps, phase_rms_ps
0.002 ps and single cycles up to 0.137 ps, the mean frequency -46 ppm:
the rule (0.1 ps) is not reached at 2 ps either, and the per-cycle
difference fell only from 0.19 to 0.14 ps with this halving, not seven
times as from 16 to 8 and 8 to 4 ps. The extrapolation above does not
hold. A floor near 0.15 ps that the step limit does not lower points at
a tolerance other than the step: ngspice's default reltol of 1e-3 lets a
node's voltage settle to about 2 mV at 1.8 V, which on an edge of 10 V a
ns is 0.2 ps of crossing time. That is a reading of the figures, not a
run: no deck with a smaller reltol was made.

## The tolerance runs (synthetic sequence, at 0b64744)

The floor near 0.15 ps above pointed at a tolerance other than the step
limit. The same synthetic window was run again with ngspice's relative
tolerance tightened (REPLAY_OPTIONS, benches/dev/replay.tcl; SPARSE, as
above), beside the default runs at 4 and 2 ps remade on the core as it
is now (xtsq held in reset since a29e921, so the figures differ from the
tables above by some 0.3 ps). Six to nine ngspice runs on the 8 cores
throughout, so the costs are a loaded machine's:

| reltol | step limit, ps | phase_pp_ps detrended | phase_rms_ps detrended | mean frequency, GHz | points | rejected | s a simulated ns |
|---|---|---|---|---|---|---|---|
| 1e-3 (default) | 4 | 4.38 | 1.21 | 1.207226 | 132088 | 0 | 3.35 |
| 1e-3 (default) | 2 | 4.21 | 1.19 | 1.207282 | 263720 | 0 | 6.19 |
| 1e-4 | 8 | 4.12 | 1.19 | 1.207010 | 69332 | 3868 | 2.16 |
| 1e-4 | 4 | 4.38 | 1.21 | 1.207226 | 132178 | 0 | 3.56 |
| 1e-5 | 16 | 3.81 | 1.17 | 1.207085 | 126629 | 50038 | 5.17 |
| 1e-5 | 8 | 4.20 | 1.19 | 1.207084 | 127944 | 49011 | 5.45 |
| 1e-5 | 4 | 4.20 | 1.19 | 1.207214 | 148449 | 22945 | 4.66 |

From `tclsh benches/dev/replay.tcl table A B ...` on these runs:

- reltol 1e-3, 4 -> 2 ps: phase_pp_ps moves 0.171 ps, phase_rms_ps
  0.014, single cycles up to 0.132 ps (as before: not reached).
- reltol 1e-4 at 4 ps against 1e-3 at 4 ps: 0.005 ps, single cycles
  0.012 ps. At 4 ps the Newton tolerance is not what moves the phase.
- reltol 1e-4, 8 -> 4 ps: 0.258 ps, single cycles 0.204 ps.
- reltol 1e-5, 16 -> 8 ps: 0.391 ps, single cycles 0.313 ps; 8 -> 4 ps:
  **0.004 ps** (phase_rms_ps 0.003, single cycles 0.092 ps): the rule is
  met at 8 ps. 8 ps at 1e-5 against 2 ps at 1e-3: 0.009 ps, single
  cycles 0.095 ps.
- The 2 ps run at reltol 1e-4 gave no figures: its fb began some 2 ns
  earlier against the reference (the ring's start from its operating
  point moves with the tolerance) and its last window edge fell at the
  half-period border of the window's measure. A 2 ps run at 1e-5 had
  not ended when this was written.

Reading: the floor was the time step's own error control, not the
Newton iteration. ngspice scales its truncation-error bound with reltol,
and at 1e-5 that bound, not the limit, sets the step wherever the edges
are (some 50000 rejected points at 8 and 16 ps); 1e-4 leaves it to the
limit at 4 ps (no rejections) and is no closer to 2 ps than the
default. The mean frequency still moves 108 ppm from 8 to 4 ps at 1e-5;
the rule holds the phase figures (detrended), and a frequency offset is
one the loop's integral takes up.

Cost: 8 ps at reltol 1e-5 ran at 5.45 s a simulated ns on this loaded
machine, about 3.5 times the 40 ps deck's 1.57 in the table below (same
kind of load). For T2 (some 1300 to 1550 simulated ns) that is some 60
minutes of one thread alone at tt, over the 30 minutes a corner past
which the two-run form serves; run P (581 ns) would take some 25 to 30.
Not yet used in any bench: the loop bench stays at 40 ps with the
default tolerance (signoff/pending loop_step_limit).

## The limit chosen

At the default tolerance, not reached by the rule. On the synthetic
window the finest limit tried is 2 ps, and 4 to 2 ps still moves
phase_pp_ps by 0.155 ps (8 to 4 ps: 0.17 ps; phase_rms_ps by 0.002 and
0.008 ps, single cycles by 0.14 and 0.19 ps); on the recorded window the
finest tried is 8 ps, and 16 to 8 ps moves phase_pp_ps by 0.71 ps
(phase_rms_ps 0.15 ps, single cycles 1.27 ps).

With reltol 1e-5 the rule is met at 8 ps on the synthetic window (8 to
4 ps: 0.004 ps; the tolerance runs above): 8 ps and reltol 1e-5 is the
setting a deck of the loop's kind should take (a run of the recorded
window at that setting was not made). At its cost the whole transistor
tracking run would take some 60 minutes of one thread a corner, so since
a813c5e the loop bench runs the specification's two-run form at every
corner (docs/notes/loop-two-run.md, "The two-run form at every corner"):
the lock figures come from run S, whose own limit (10 ps) meets the
halving rule at tt, ss and ff on the behavioural oscillator; the count,
the correction's sign and the power from run P on transistors, which CI
ran at 40 ps with the default tolerance until 1088108 and runs at 8 ps
with reltol 1e-5 since (the section "Run P at the rule's setting in the
bench", below). 40 ps is 4.7 to 7.6 ps off on
single cycles of fb and wanders 12 ps with its codes held, so the lock
figures of the tracking run T2 at 40 ps (phase_pp_ps 8.60 at tt and 12.02
at ss in the whole run at a69e09b; 20.3 and 13.9 at tt in earlier runs)
measured the deck's numerical error as much as the loop; T2 is now a
development run (DAMLOCK_LOOP_WHOLE=1).

## Run P at the rule's setting (development runs)

Run P at 8 ps with reltol 1e-5 needs its placement at the same setting:
the DCO runs about 0.5 % faster there than at 40 ps (T1 read +5851 ppm at
tt where the 40 ps T1 read +1161, at the same fine code), so a reference
set from a 40 ps read would leave run P some 80 ps a cycle off. The
bench's DAMLOCK_LOOP_TMAX_PS and DAMLOCK_LOOP_RELTOL set both for T1, T1'
and run P (the code search and run C stay at 40 ps). The runs below are
the loop bench at a813c5e with `DAMLOCK_LOOP_TMAX_PS=8
DAMLOCK_LOOP_RELTOL=1e-5`, started under the environment signoff gives it
for the corner (the header and netlist that `signoff sim
signoff/damlock.toml loop --corner CORNER` writes), one folder a corner,
the machine at load 3 to 10. Through signoff the same run is
`DAMLOCK_LOOP_TMAX_PS=8 DAMLOCK_LOOP_RELTOL=1e-5 signoff sim
signoff/damlock.toml loop --corner tt --out build/conv_tt` (and `ss`),
within the bench's 100-minute time-out at tt and ss:

| | tt, 8 ps, 1e-5 | tt, 40 ps (CI's) | ss, 8 ps, 1e-5 | ss, 40 ps (CI's) |
|---|---|---|---|---|
| T1 read at the search's code; corrected fine; T1' read | +5851 ppm; 342; -217 ppm | +1161 ppm; 394; -154 ppm | +3061 ppm; 288; -86 ppm | -2358 ppm; 375; +53 ppm |
| run S: last 20 cycles, lock point | 12.09 ps, -49.8 ps | 11.64 ps, -50.3 ps | 5.71 ps, -81.5 ps | 5.71 ps, -81.5 ps |
| run P: decisions | 9 up, 0 dn | 9 up, 0 dn | 9 up, 0 dn | 9 up, 0 dn |
| run P: DCO before / in TRACK, correction | +11.3 / +150.0, +138.6 ppm | +133.7 / +265.2, +131.6 ppm | +48.7 / +139.2, +90.5 ppm | +72.3 / +148.0, +75.7 ppm |
| run P: ratio, power | 24.0034, 8.46 mW | 24.0062, 8.46 mW | 24.0032, 7.56 mW | 24.0035, 7.57 mW |
| cost: T1, T1', P (s of one thread, s a simulated ns) | 1184 (4.18), 1241 (4.39), 2768 (4.77) | 227 (0.80), 226 (0.80), 442 (0.76) | 1032 (3.65), 911 (3.22), 1896 (3.26) | 228 (0.81), 170 (0.60), 310 (0.53) |

The count and the sign of the correction are the same at the rule's
setting as at 40 ps; the counts differ by 0.0028 (tt) and 0.0003 (ss), against the
row's band of 0.1 either side of 24, and the corrections by 7 and 15 ppm.
The DCO's frequency before TRACK differs more between the settings
(+11.3 against +133.7 ppm at tt, +48.7 against +72.3 at ss): each
setting's T1' chose its own fine code and left its own residual. At the rule's setting the chain T1, T1'
and P took 87 minutes of one thread at tt, 64 at ss and 100 at ff, over the 30 a
corner, so CI keeps run P at 40 ps (signoff/pending loop_step_limit);
the figures above are development runs, not CI's. ff at the rule's
setting (the same bench and variables under ff's environment, beside the
whole run at 4e62c91 for most of its run P): T1 +6252 ppm at fine 520,
corrected to 462, T1' -116 ppm; run S 14.57 ps, lock point -33.5 ps (CI's
40 ps chain: 14.57 ps, -33.3 ps); run P 9 up and 0 dn, the DCO +1.9 /
+166.6 ppm before and in TRACK, a step of +164.7 ppm (40 ps: +142.7),
24.0038 (40 ps: 23.9973), 9.42 mW (9.42); T1 1394 s (4.93 s a simulated
ns), T1' 1537 s (5.43), run P 3064 s (5.28): the chain some 100 minutes
of one thread, over the bench's 100-minute time-out, so this one run is
not reproducible through signoff as it stands. The count moved 0.0065
between the settings at ff, the correction 22 ppm, the sign not at all.

## Run P at the rule's setting in the bench (since 1088108)

The chain at the rule's setting took 64 to 100 minutes of one thread a
corner (above): T1 and T1' each some 283 simulated ns and run P 580, all
at 8 ps with reltol 1e-5 (3.2 to 5.4 s a simulated ns on the loaded
machine). Since 1088108 the chain is cut three ways, with every figure
of run P still taken at 8 ps and reltol 1e-5:

- run P reads the DCO's free frequency in its own START and moves its
  reference to it in a pause five cycles before TRACK
  (benches/lib/loopmeas.tcl lm::place), so it is T1's run once more at
  the corrected code and T1' is not run;
- run P runs at reltol 1e-4 up to that pause and at 1e-5 from it (the
  tolerance set in the pause acts on resume, as the section below
  found), so the 271 ns of IDLE and START before its read cost what T1
  costs; the figures (the four START cycles after the move and the ten
  tracking cycles) all lie after it;
- T1 runs at 8 ps with reltol 1e-4 (at the default tolerance it stopped
  at ff at 30 ns with "Timestep too small": docs/notes/loop-two-run.md)
  and, since bbe53be, reads at edge 9 over two fb periods (203 simulated
  ns in place of 283);
- since the commit after bbe53be run P starts as soon as T1 has ended and
  run S runs beside its lead-in: at its pause run P waits for the file
  in which the bench writes run S's lock point (lm::place with `@FILE`,
  lm::place_file), so run S (3.5 to 4 minutes) leaves the chain; the
  loop bench runs three ngspice processes at once (at tt run C, run S
  and run P).

At 1088108 (T1 still to edge 13), `signoff sim signoff/damlock.toml loop
--corner CORNER --out build/rule_CORNER`, the three corners together on
a machine at load 4 to 6: T1 1.95, 1.96 and 2.37 s a simulated ns at tt,
ss and ff; run P 3.09, 2.52 and 3.58 s a simulated ns over its 580 ns
(1795, 1459 and 2080 s); the chain from the code search to the end 44,
39 and 51 minutes, against 87, 64 and 100 minutes of one thread for the
chain at the rule's setting throughout. The figures are in
docs/notes/loop-two-run.md ("Run P at the convergence rule's setting").

## Changing the tolerance in a paused run

Run P at the rule's setting spends some 370 of its 580 simulated ns in
the lead-in (IDLE and START) and 210 in its tracking cycles. A deck that
ran the lead-in cheaper and only the tracking cycles at the rule's setting
would need ngspice to take a new setting while paused. `tclsh
benches/dev/resume_options.tcl` (an RC low-pass on a 1 GHz sine, `.tran
1p 20n 0 40p`, paused at 10 ns, resumed to 20 ns, ngspice 45) counts the
time points: with no option in the pause, 264 to the pause and 516 at
the end; with `option reltol=1e-6` in the pause, 1187 at the end, so a
tolerance set while paused acts on resume in a run started by `run`;
with `option maxstep=8p` or `option tmax=8p`, 516, and no message: the
step limit of a running transient cannot be changed that way. The lead-in
would have to run at the final limit (8 ps) with the default tolerance,
which costs about 2.3 times the 40 ps deck against 3.5 at reltol 1e-5
(the tolerance runs above) and moves the DCO's mean frequency by 67 ppm
against 8 ps at reltol 1e-5 on the synthetic window (1.207003 against
1.207084 GHz): an estimate of some 22 % off run P's cost at the rule's
setting, not tried in a deck of the loop.

## Cost

Seconds of transient analysis a simulated ns, one thread, with eight to
eleven other ngspice runs on the 8 cores (the whole core alone costs
about half these: loop-runtime.md, 0.8 s a ns at 40 ps):

| step limit, ps | steps a 1.2 GHz cycle | s a simulated ns | against 40 ps |
|---|---|---|---|
| 40 | 21 | 1.57 | 1 |
| 16 | 52 | 2.08 | 1.3 |
| 8 | 104 | 3.58 | 2.3 |
| 4 | 208 | 6.77 | 4.3 |

At 40 ps the step control rejects 2246 points (14 % of those accepted)
and takes 6.2 iterations a point; at 8 and 4 ps it rejects none and
takes 3.7 and 3.2, so the cost grows more slowly than the count of
steps. For the loop bench's tracking run (T2, 1342 simulated ns) that is
about 80 minutes of one thread at 8 ps and 150 at 4 ps on a loaded
machine (about 40 and 75 alone), over the 30 minutes a corner after
which the specification's two-run form serves (a behavioural settling
run fitted at the corner, and ten reference cycles on transistors
started in lock). Ten reference cycles from the operating point with a
130 ns lead-in (about 340 simulated ns) would take some 20 minutes of
one thread at 8 ps and 38 at 4 ps on a loaded machine.

## Seen on the way

- With the DCO stopped after the operating point, fb still moves: it
  crossed VDD/2 rising at 8.9 and 19.7 ns (tt, every replay run), so the
  divider chain's output is not still while its clock is stopped and the
  clock mux is in reset. Its first regular edge after dco_en rises came
  19.9 ns after dco_en's source edge at 19.2 ns and 9.1 ns after it at
  25.0 ns. The cause was not looked at (TSPC's dynamic nodes are the
  first suspects).

## Commands

From the project's root (each run writes under build/dev/replay/; NAME.res
holds its figures):

    tclsh benches/dev/replay.tcl synth build/dev/replay/synth.seq 52 407 0.40 19.97819e-9 6 20 0.35e-9 19.22819e-9
    tclsh benches/dev/replay.tcl run tt 40 build/dev/replay/synth.seq synth40
    tclsh benches/dev/replay.tcl run tt 16 build/dev/replay/synth.seq synth16
    tclsh benches/dev/replay.tcl run tt 8 build/dev/replay/synth.seq synth8
    tclsh benches/dev/replay.tcl run tt 4 build/dev/replay/synth.seq synth4
    tclsh benches/dev/replay.tcl run tt 2 build/dev/replay/synth.seq synth2
    tclsh benches/dev/replay.tcl table synth40 synth16 synth8 synth4
    tclsh benches/dev/replay.tcl table synth4 synth2
    tclsh benches/dev/replay.tcl hold build/dev/replay/synth.seq build/dev/replay/fixed.seq
    tclsh benches/dev/replay.tcl run tt 40 build/dev/replay/fixed.seq fixed40
    tclsh benches/dev/replay.tcl run tt 8 build/dev/replay/fixed.seq fixed8
    tclsh benches/dev/replay.tcl table fixed40 fixed8
    tclsh benches/dev/replay.tcl extract RUNT2 build/dev/replay/rec.seq 52 tt
    tclsh benches/dev/replay.tcl run tt 40 build/dev/replay/rec.seq rec40
    tclsh benches/dev/replay.tcl run tt 16 build/dev/replay/rec.seq rec16
    tclsh benches/dev/replay.tcl run tt 8 build/dev/replay/rec.seq rec8
    tclsh benches/dev/replay.tcl table rec40 rec16 rec8
    REPLAY_OPTIONS="reltol=1e-4" tclsh benches/dev/replay.tcl run tt 8 build/dev/replay/synth.seq rel4_8
    REPLAY_OPTIONS="reltol=1e-4" tclsh benches/dev/replay.tcl run tt 4 build/dev/replay/synth.seq rel4_4
    REPLAY_OPTIONS="reltol=1e-5" tclsh benches/dev/replay.tcl run tt 16 build/dev/replay/synth.seq rel5_16
    REPLAY_OPTIONS="reltol=1e-5" tclsh benches/dev/replay.tcl run tt 8 build/dev/replay/synth.seq rel5_8
    REPLAY_OPTIONS="reltol=1e-5" tclsh benches/dev/replay.tcl run tt 4 build/dev/replay/synth.seq rel5_4
    tclsh benches/dev/replay.tcl table rel5_16 rel5_8 rel5_4
    tclsh benches/dev/replay.tcl table rel5_8 synth2

(RUNT2: runt2.txt of the loop bench at tt with the code nets kept, as
above; a waveform file, not committed.)
