# loop: the settling run of the two-run form (behavioural DCO and dividers)

The loop bench runs the specification's two-run form at every corner
since a813c5e: a settling run with a behavioural oscillator and dividers,
fitted at the corner, and ten reference cycles on transistors started in
lock. The whole transistor chain (code search, T1, T1', T2) at the step
limit that the convergence rule asks for (8 ps with reltol 1e-5,
docs/notes/loop-step-limit.md) would take some 60 minutes of one thread
at tt and more at ss and ff, over the 30 minutes a corner past which the
two-run form serves; before a813c5e the bench ran it at ff alone, where
even the 40 ps chain took over 30 minutes (docs/notes/loop-runtime.md).
This note covers the settling run (benches/lib/settle.tcl, settle::run,
which the loop bench calls, and benches/dev/settle.tcl, which runs it on
its own) and the bench's two runs at every corner (the last sections).

## What the deck holds

| block | in the settling run |
|---|---|
| reference | as the loop bench writes it: PWL clock (bench::pwl_clock, 100 ps edges, times to 0.001 ps) behind 50 Ohm onto ref_in; rst_n the same PWL |
| logic | rtl/ through d_cosim, logic::deck with the loop bench's options (-vdd VDDL -vss 0, the preload and release of T2, -clk_q 0): its bridges and its 41 kit-inverter drivers (logic_drv) on their own supply |
| bbpd | transistors: the leaf cell of the corner's netlist, `xpd VDD VSS ref_in fb ref_clk early bbpd`, with the core's wire estimates on its nets (bbpd_wires on ref_clk and early, div456_wires on fb, copied from ip/damlock_core.spice) |
| DCO | behavioural, XSPICE d_osc: f = (f_free + k_fine (code - fine)) (1 + p(gear) (up - dn)), code = fine0..fine5 binary + 64 x each of seg1..seg15 at 1, read at vdd/2 on the nets the logic's drivers drive; 1 kHz while dco_en is 0 |
| CML /2, TSPC /2 | behavioural, d_fdiv each |
| div456 | behavioural, a d_state counter: M = 6 from msel1 = 1 (4 and 5 from msel0, not used at N = 24), fb high in states 0..2 (half the period at M = 6), stall holds it low |
| fb at the pins | a dac_bridge from the counter, its linear ramp 1.25 x the fitted 10-90 % edge (rise and fall apart), loaded by div456_wires and the bbpd |

Everything else of damlock_core (bias, the DCO's transistors and DAC, the
taps, cml_div2, cml2cmos, clkmux, the two tspc_div2, div456, outbuf) is
left out. The DCO is also bridged onto an analog net `dco` (20 ps edges,
loaded by 1 MOhm) for the ratio alone. The run stops by the loop bench's
rule (lm::track_stop: 10 errors within 10 % of the step, then 20 cycles,
cap at TRACK's cycle 50) and fails on CAP, NOEDGE, no hold, no TRACK or
TRACK at another edge than ks + 16, a GEAR, BANDHOP or CALFAIL line of
the logic, and any ngspice error (bench::check_log). Its figures are read
from settle.txt by benches/measure.py exactly as T2's (phase_pp,
phase_rms, ratio on `dco`, step from TRACK's first decision).

## The parameters and where each is fitted

| parameter | from |
|---|---|
| f_free | the DCO's free frequency in the core at the preset codes: T1's read (T1''s where the fine code was corrected), at the corner |
| k_fine | the code search's fine gain (dco::find_codes, hz_per_lsb), at the corner |
| p00 (p01, p10, p11) | the loop bench's own pair of short runs at the corner, as the dco bench measures prop_track_ppm (benches/dco.tcl): the DCO alone on the core's tap loads at the preset codes, up in one transient and dn in the other, read over 8 periods after 20 ns of running at T/50; p00 = (f_up - f_dn) / (f_up + f_dn), printed as prop_track_ppm. They run beside T1. Only gear 00 acts in TRACK; a run that leaves it fails |
| fb_rise, fb_fall | fb's 10-90 % edges at the detector's pins in the core at the corner: the median over the last T1's fb edges once the DCO runs (benches/measure.py edgetime on T1's fb waveform, runt1_fb.txt or runt1r_fb.txt) |
| Tr, preload, release | the loop bench's T2: Tr = 24 / f_free, so the loop starts TRACK with no frequency error |
| the phase step | settle::run's own placement, below: fb - ref_in = e0 at TRACK's first decision; the loop bench passes s_e0_ps = +40 ps (fb after ref_in), a step of about 75 ps from ff's lock point (the hold rule, below) |

The placement: the loop bench's shift comes from T1's phase in the
transistor core, where the DCO starts some picoseconds to nanoseconds
apart from the behavioural one, so the settling run places its own step.
Pass 1 (settle_p1.sp) runs the same deck with the reference unshifted to
half a cycle past edge ks + m_stop = 13 and reads fb - ref_in there and
the DCO's frequency (lm::control); it fails unless that frequency is
f_free within 20 ppm (the code the logic drives is then the preset's).
settle::shift gives the shift, wrapped as the loop bench wraps it, and the
reference's edges from 14 on move by it. In every run below the measured
error at TRACK's first decision (e_first_ps) was e0 within 0.05 ps.

Development values used here (benches/dev/settle.tcl), not the corner's
own fits: tt band 52, fine 395, f_free 1.2 GHz, k_fine 110 kHz, p00
1.1e-4; ff band 41, fine 524, f_free 1.2 GHz, k_fine 130 kHz, p00 1.4e-4.
fb's edges (the driver's defaults): tt 298 ps rising and 85 ps falling,
ff 270 and 72 ps, `python3 benches/measure.py edgetime WAVE --col 'v(fb)'
--vdd VDD --edge rise` (and `fall`; the median 10-90 % time of the edges,
levels a tenth and nine tenths of the supply) on the waveform of the
profile deck (the loop bench's T1 deck, 100 ns from the DCO's start, 40 ps
limit: `tclsh benches/dev/profile.tcl tt ip base`, and `ff`; WAVE is
wave.txt in its base folder). The waveforms read were that deck's with the
KLU solver option added, otherwise the same; a 40 ps step resolves a 270
ps edge to some 10 %. At tt this is the 298 ps of the tracking run
(docs/notes/loop-runtime.md). The first runs below used 310/88 ps (tt)
and 280/73 ps (ff), read from the same waveforms with levels at a tenth
and nine tenths of fb's highest sample (fb overshoots the supply by about
1 %); their commands give them explicitly.

## Step limit

The deck's only analog parts are the reference, the bbpd, the logic's
drivers and the bridges; the DCO and the dividers are events at exact
times. What the limit must resolve is the detector's decision: fb's ramp
against ref_in's at the StrongARM's sampling instant. The halving rule
(architecture.md: the limit at which halving moves the phase figures by
less than 0.1 ps), schematic bbpd, behavioural DCO and dividers, fb edges
310/88 ps at tt and 280/73 ps at ff, e0 7 ps:

| corner, limit | phase_pp_ps | phase_rms_ps | lock_point_ps | phase_step_ps | hold_cycle | per-cycle error against the next finer limit | time points | wall s (s a ns) |
|---|---|---|---|---|---|---|---|---|
| tt, 20 ps | 9.77 | 2.374 | -48.38 | 55.41 | 28 | within 0.0074 ps to cycle 41, then parts (up to 6.24 ps) | 78807 | 100 (0.075) |
| tt, 10 ps | 9.04 | 2.407 | -49.107 | 56.128 | 28 | within 0.0016 ps, all 49 cycles | 145800 | 190 (0.14) |
| tt, 5 ps | 9.04 | 2.407 | -49.107 | 56.128 | 28 | - | 277928 | 319 (0.24) |
| ff, 20 ps | 11.72 | 3.13 | -33.87 | 40.87 | 24 | within 0.043 ps to cycle 13, then parts (up to 11.1 ps) | 74199 | 92 (0.073) |
| ff, 10 ps | 11.98 | 3.27 | -34.15 | 41.11 | 21 | within 0.0035 ps to cycle 32, then parts at 33 (up to 7.8 ps) | 130450 | 150 (0.13) |
| ff, 5 ps | 12.31 | 3.04 | -33.00 | 39.95 | 21 | within 0.001 ps to cycle 13, then parts (up to 13.2 ps) | 248655 | 292 (0.24) |
| ff, 2.5 ps | (CAP: no hold by cycle 50) | | | | - | - | 562875 | 676 (0.49) |

Each pair of limits agrees to a few thousandths of a picosecond a cycle
until one decision falls at the detector's balance; there the limit tips
it and the two sequences part, and after that they are two samples of
the same dither. At ff the parting decision (cycle 31, 10 against 5 ps)
came with fb - ref_in -32.29 ps in both runs, to 0.002 ps, and the
decision that set `early` in the 5 ps run resolved in 469 ps after
ref_in's crossing, against 350 to 440 ps for the others: a decision at
the balance. 2.5 ps parted from 5 ps earlier (cycle 14, the first
arrival at the balance) than 5 from 10 ps, so a finer limit does not
remove the parting: the last-20 figures of a bang-bang loop in lock are
a sample of its dither, and between limits they moved by up to 1.2 ps
(lock point) and 0.3 ps (phase_pp) at ff, within that sample's own
scatter (phase_rms 3 ps over 20 cycles: about 0.7 ps on the mean). The
rule holds for the trajectory up to a decision at the balance: from 20 to
10 ps, 0.0074 ps at tt (to cycle 41) and 0.043 ps at ff (to cycle 13);
from 10 to 5 ps, 0.0016 ps at tt (the whole run) and 0.0035 ps at ff (to
cycle 32). The deck runs at 10 ps (settle::run's default `tmax`): 20 ps
meets the rule's letter too, but with a tenth of the margin at ff, and
the settling run costs some 4 minutes at 10 ps. A limit that keeps the last-20 figures within 0.1 ps
was not found and, by the above, is not expected.

## The dev runs (schematic bbpd and logic drivers; behavioural DCO and dividers)

Commands, from the project's root (folders under build/dev/settle/;
the empty arguments keep the defaults):

    tclsh benches/dev/settle.tcl tt 52 395 1.2e9 1.1e5 1.1e-4
    tclsh benches/dev/settle.tcl tt 52 395 1.2e9 1.1e5 1.1e-4 7 310 88 "" try
    tclsh benches/dev/settle.tcl tt 52 395 1.2e9 1.1e5 1.1e-4 7 310 88 5 t5
    tclsh benches/dev/settle.tcl tt 52 395 1.2e9 1.1e5 1.1e-4 7 310 88 20 t20
    tclsh benches/dev/settle.tcl ff 41 524 1.2e9 1.3e5 1.4e-4
    tclsh benches/dev/settle.tcl ff 41 524 1.2e9 1.3e5 1.4e-4 7 280 73 "" e280
    tclsh benches/dev/settle.tcl ff 41 524 1.2e9 1.3e5 1.4e-4 7 280 73 20 t20
    tclsh benches/dev/settle.tcl ff 41 524 1.2e9 1.3e5 1.4e-4 7 280 73 5 t5
    tclsh benches/dev/settle.tcl ff 41 524 1.2e9 1.3e5 1.4e-4 7 280 73 2.5 t2p5
    tclsh benches/dev/settle.tcl ff 41 524 1.2e9 1.3e5 1.4e-4 -100 280 73 "" neg
    tclsh benches/dev/settle.tcl ff 41 524 1.2e9 1.3e5 1.4e-4 -100 "" "" "" neg72

(The ff run at 280/73 ps and 10 ps was first made in the folder `ff`
before the defaults changed; the e280 line gave the same figures to the
printed digit.)

| corner, fb edges, e0 | phase_step_ps | track_step_ps | settle_cycles | settled_cycles | lock_point_ps | phase_pp_ps | phase_rms_ps | ratio | hold_cycle | track_cycles |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 298/85, +7 | 54.69 | 2.15 | 17 | 31 | -47.67 | 8.30 | 2.28 | 24.0000 | 28 | 48 |
| tt, 310/88, +7 | 56.13 | 2.15 | 18 | 30 | -49.11 | 9.04 | 2.41 | 23.9997 | 28 | 48 |
| ff, 270/72, +7 | (CAP: no hold by cycle 50) | | | | | | | | | |
| ff, 280/73, +7 | 41.11 | 2.71 | 12 | 29 | -34.15 | 11.98 | 3.27 | 24.0001 | 21 | 41 |
| ff, 280/73, -100 | -69.24 | 2.98 | 17 | 29 | -30.80 | 12.71 | 3.77 | 24.0002 | 26 | 46 |
| ff, 270/72, -100 | -69.68 | 2.98 | 17 | 29 | -30.31 | 12.08 | 3.16 | 23.9998 | 26 | 46 |

In every run the measured error at TRACK's first decision (e_first_ps)
was e0 within 0.05 ps, pass 1 read the DCO at f_free to the printed
digit, and no GEAR, BANDHOP or CALFAIL line came.

Cost (one ngspice thread each, 10 ps limit; the machine shared with 4 to
6 other ngspice processes, load average 5 to 8): pass 1, 283 simulated
ns, 36 to 46 s; the settling run, 1200 to 1380 ns, 150 to 194 s (0.13 to
0.15 s a simulated ns): some 4 minutes a corner in all, against 0.8 to
2.6 s a ns for the whole core on transistors.

## The hold rule at ff is marginal for a +7 ps start

At ff the lock point sits near -32 ps, so e0 = +7 ps makes a step of
about 40 ps, and the hold rule asks 10 errors within 10 % of it (4 ps)
about their mean. In lock the loop dithers 12 ps peak to peak (6 ps
about its mean): of the five ff runs from +7 ps, three held (the 10
and 5 ps runs at 280/73 ps at cycle 21, spread 4.05 ps against 4.13 ps;
the 20 ps run at cycle 24) and two did not by cycle 50 (the 2.5 ps run
at 280/73 and the 10 ps run at 270/72), where the run fails as the rule
says. From -100 ps (a 70 ps
step, a 7 ps band) both runs held at cycle 26. At tt (a 55 ps step, 5.5
ps band, 8 to 9 ps of dither) the runs held at cycle 28. The loop bench
keeps the rule (the issue's: T2's at every corner) and gives run S a
larger step: fb 40 ps after ref_in at TRACK's first decision (s_e0_ps in
benches/loop.tcl), about 75 ps from ff's lock point, a band of 7.5 ps
against the 6 ps of dither about the mean.

## Beside the transistor loop

At tt, at the same fine code (T2 at 1.19989 GHz,
docs/notes/loop-runtime.md, "T1'"): the lock point agrees within 2 to 3
ps (-47.7 and -49.1 against -46.3), the spread is smaller (phase_pp 8.3
to 9.0 against 13.9 ps), and the slew is half (track_step 2.15 against
4.20 ps a cycle). p00 = 1.1e-4 moves the phase 2.2 ps in a 20 ns cycle,
which is the behavioural run's slew. The dco bench's prop_track_ppm at
tt is about 120 ppm (2.4 ps a cycle; `signoff sim signoff/damlock.toml
dco --corner tt`), so the proportional step alone does not make the
transistor run's 4.2: in T2 the loop also takes up the difference
between T1's read of the free frequency and T2's own (T2 read 98 ppm
under T1' at ss, -40 C, docs/notes/crossings.md; some 2 ps a cycle at 100
ppm), which the settling run, whose DCO is exactly at f_free, does not
have. That reading is not separated by a run here.

## In the loop bench at ff: run S and run P

The loop bench (benches/loop.tcl) makes the two runs at ff in place of
T2: the code search, T1 and T1' as at tt and ss, the proportional pair
beside T1, then run S, then run P. The first whole development run
(`signoff sim signoff/damlock.toml loop --corner tt,ss,ff -j 3` at
dad048e, with run P's window before TRACK as corrected after it, below;
schematic, the machine at load 2 to 8):

| step | ff |
|---|---|
| code search | band 41, fine 520 at 1.199918 GHz, fine gain 129.3 kHz a code |
| T1 / T1' | +1684 ppm at fine 520 (the read in the core), corrected to fine 504; T1' +228 ppm (1.200273 GHz); 2.15 and 1.85 s a simulated ns |
| proportional pair | prop_track_ppm 141.7 (the model bench's gear-00 step at ff: 143.6 ppm, `signoff sim signoff/damlock.toml model --corner tt,ff -j 2` at the same commit) |
| fb's edges (T1' waveform, median) | 269 ps rising, 68 ps falling (10-90 %) |
| run S (10 ps limit, 1339 simulated ns, 266 s) | a 73.4 ps step settled in 18 cycles at 2.74 ps a cycle, held at cycle 28, 48 tracking cycles; phase_pp_ps 14.57, phase_rms_ps 3.96, ratio 24.0001, lock point -33.3 ps |
| run P (40 ps limit, 581 simulated ns, 953 s, 1.64 s a ns) | placed at -11.4 ps (S's lock point + 8 steps); 9 up and no dn decisions in its 10 tracking cycles; the DCO -239 ppm against the reference over the 4 START cycles before TRACK and -51 ppm over the 10 after: a step of +188 ppm with the decisions (up); ratio 23.9990; 9.43 mW |

What run P shows, and what it does not:
- The count: 23.9990 DCO cycles a reference cycle over its ten tracking
  cycles (the DCO still 41 ppm slow of 24 x the reference there).
- The correction's sign: with nine up decisions the DCO's frequency
  stepped up by 188 ppm, about the proportional step (142 ppm) and the
  integral's first steps (the fine code 504 -> 505 at some cycles). The
  bench fails where the step's sign is not the decisions' majority's, or
  where there are as many up as dn.
- It is read from the DCO's tap t3, not from fb: at the 40 ps limit fb's
  phase moves by 5 to 14 ps from cycle to cycle (20.1, 6.6, 19.4, 6.7,
  11.4, 14.7, 14.8, 17.6, 17.9, 28.9 ps over the ten cycles), the divider
  chain's numerical timing (docs/notes/loop-step-limit.md), and the
  correction of about 3 ps a cycle does not stand out of that in ten
  cycles. The tap's phase against the reference moves by 1 to 2 ps.
- Started in lock, as far as T1's read allows: the phase at edge 13 was
  as predicted within 2.2 ps, but over the START cycles after the
  reference's move the DCO ran 239 ppm slower than T1''s read (about 4.8
  ps a cycle), so fb was some 20 ps later than placed when TRACK began,
  and in ten cycles the loop did not reach S's lock point: the
  proportional step (142 ppm) is smaller than that drift, which the
  integral takes up over some 15 more cycles. The DCO still settling
  after its start (docs/notes/loop-runtime.md, "The DCO drifts for some
  300 ns after it starts") is the likely cause; the same shows in T2 at
  tt and ss as a difference between T1's and T2's reads of the free
  frequency. A later read (over the START cycles after the move) would
  place run P closer; not done.
- A first version read the DCO's frequency before TRACK over 5 START
  cycles, a window that held the reference's move at edge 14: it read
  -6818 ppm there. The window is now the 4 cycles after the move, and
  the bench fails if p_before reaches back past it.

Cost at ff in that run: code search and T1 together about 14 minutes,
T1' 9, run S 4.4 (with its first pass), run P 16: some 44 minutes of
one thread in a chain, on a machine at load 2 to 8.

## The two-run form at tt and ss (development runs, not the bench's)

To see whether the two-run form could serve at every corner (the
architecture's rule, where a whole transistor run at a converged step
limit would take over 30 minutes a corner), the loop bench was run at
tt and at ss with its two-run branch taken at every corner (a local
edit of benches/loop.tcl's `if {$corner eq "ff"}`, not committed):
`signoff sim signoff/damlock.toml loop --corner ss` at 0b64744 and
`--corner tt` at a2cc9bc (the first tt attempt, at 0b64744, waited for
ever: run S's first pass changes folder, and the job slot never saw the
calibration run beside it end; fixed in a2cc9bc).

| corner | run S: last 20 cycles, lock point, step, hold | run S against T2 (the whole run at a69e09b) | run P: decisions, DCO against the reference before / in TRACK, count | verdict |
|---|---|---|---|---|
| tt | 11.64 ps, 3.12 ps rms, -50.3 ps, 90.3 ps step held at cycle 33 | T2 8.60 ps, lock point -65.9 ps | 4 up, 5 dn; +93.2 / +62.5 ppm (a step of -30.7 ppm); 24.0019 | passed, on a 4 to 5 split |
| ss | 5.71 ps, 1.49 ps rms, -81.5 ps, 121.5 ps step held at cycle 45 | T2 12.02 ps, lock point -66.7 ps | 4 up, 5 dn; +2.5 / +5.5 ppm (+3.0 ppm); 24.0001 | failed: "the correction has the wrong sign" |

Run P is placed 8 of run S's tracking steps (2.38 and 1.56 ps) from
run S's lock point, and in both runs it decided as a loop in lock. At
ss, S's lock point sits 15 ps earlier than T2's, more than the 12.5 ps
of the placement, so P began near the transistors' own lock point. At
tt it sits 16 ps later than T2's, which puts P some 35 ps late, but P's
DCO ran 93 ppm fast against the reference before TRACK (the start-up
drift of the section above; its phase at edge 13 was 5.7 ps from the
prediction), about 1.9 ps a cycle earlier over the START cycles after
the placement. A split of 4 and 5 decisions is a loop in lock, not a
correction, so a sign read from it says little. For the two-run form to
serve at tt and ss, run P must start further from lock (or from the
transistors' own lock point, which T1 does not give) and at the right
frequency (a later read of the free frequency). At the time the bench
kept the whole transistor run at tt and ss; since a813c5e run P starts
80 ps late of S's lock point at every corner (next section).

## The two-run form at every corner (the bench since a813c5e)

The bench takes the two-run branch at every corner (DAMLOCK_LOOP_WHOLE=1
runs the whole transistor chain instead, for a development run). Run P
starts p_off_ps = 80 ps late of run S's lock point, in place of 8 of S's
tracking steps (12 to 22 ps): 30 to 51 tracking steps at the three
corners, less than T2's step was (113 to 125 ps at tt and ss), so the
tracking gear holds it, and far enough out that S's and the transistors'
lock points (some 15 ps apart), the DCO's drift over START (2 to 5 ps a
cycle) and fb's numerical wander at 40 ps (5 to 14 ps a cycle) leave the
direction of its decisions plain. Run C's figures (tt) are read at the end
of either form.

`signoff sim signoff/damlock.toml loop --corner tt,ss,ff -j 3` at a813c5e
(the bench as committed but for two labels of its log), schematic, the
machine at load 8 to 10 (two development runs of the loop and a third
loop run beside it):

| | tt | ss | ff |
|---|---|---|---|
| code search: band, fine, fine gain | 52, 407, 107.6 kHz | 59, 337, 74.2 kHz | 41, 520, 129.3 kHz |
| T1 read; corrected fine; T1' read | +1161 ppm; 394; -154 ppm | -2358 ppm; 375; +53 ppm | +1684 ppm; 504; +228 ppm |
| prop_track_ppm (the pair beside T1) | 123.4 | 80.7 | 141.7 |
| run S (10 ps limit): last 20 cycles | 11.64 ps, 3.12 ps rms | 5.71 ps, 1.49 ps rms | 14.57 ps, 3.96 ps rms |
| run S: lock point, step, slew, settle, hold | -50.3 ps; 90.3 ps; 2.38 ps a cycle; 24; 33 | -81.5 ps; 121.5 ps; 1.56; 38; 45 | -33.3 ps; 73.4 ps; 2.74; 18; 28 |
| run S: ratio | 23.9995 | 23.9998 | 24.0001 |
| run P: placed at | +29.7 ps (34 steps) | -1.5 ps (51 steps) | +46.7 ps (29 steps) |
| run P: decisions in its 10 cycles | 9 up, 0 dn | 9 up, 0 dn | 9 up, 0 dn |
| run P: DCO against the reference before / in TRACK | +133.7 / +265.2 ppm | +72.3 / +148.0 ppm | -245.1 / -102.4 ppm |
| run P: correction_ppm (the step) | +131.6 | +75.7 | +142.7 |
| run P: ratio (count), power_mw | 24.0062, 8.46 mW | 24.0035, 7.57 mW | 23.9973, 9.42 mW |
| cost: T1, T1', S, P (s of one thread a simulated ns) | 0.80, 0.80, 0.14, 0.76 | 0.81, 0.60, 0.14, 0.53 | 1.32, 1.24, -, 0.92 |

(Nine decisions in ten cycles: in the first of the ten cycles read, half
a period after the edge at which the logic enters TRACK, up and dn are
both low in runp.txt at every corner, as in the run at dad048e; the
cause was not looked into.) In every corner the correction has the
sign of the decisions and about the size of the proportional step the
pair measured (131.6 against 123.4, 75.7 against 80.7, 142.7 against
141.7 ppm), the integral adding a few ppm over ten cycles. The counts are
not 24 exactly because run P is not yet at the lock point: its DCO runs
off the reference for all ten cycles by T1''s error plus the proportional
step (+265, +148 and -102 ppm at tt, ss and ff over the ten cycles;
counts 24.0062, 24.0035 and 23.9973).

Started in lock only as far as T1''s read allows. fb - ref_in at the
last twelve reference edges of runp.txt (the edge before TRACK's first
decision and the eleven from it; benches/measure.py edges on v(ref_in)
and v(fb) at VDD/2, the nearest fb edge to each, in the whole run at
4e62c91):

| corner | fb - ref_in, ps | run S's lock point |
|---|---|---|
| tt | 24.5, 20.8, 21.4, 15.1, 12.8, 8.6, 0.6, -3.6, -8.1, -14.6, -20.5, -27.6 | -50.3 |
| ss | -4.9, -3.8, -7.0, -7.4, -9.5, -13.8, -16.3, -18.6, -23.3, -26.0, -29.9, -31.9 | -81.5 |
| ff | 59.5, 66.4, 72.0, 70.1, 73.8, 87.1, 78.2, 81.9, 82.3, 96.2, 87.6, 97.4 | -33.3 |

At tt and ss the phase moves toward the lock point, 4.7 and 2.5 ps a
cycle. At ff it moves away, from +60 to +97 ps: the DCO ran 245 ppm slow
of the reference (set from T1''s read) before TRACK, and the nine up
decisions' step of +143 ppm left it 102 ppm slow, some 2 ps a cycle
later. The correction has the right sign, as the row asks, but at ff run
P does not start in lock in frequency: T1' reads the free frequency over
six fb periods before edge 13, while the DCO still drifts after its
start (docs/notes/loop-runtime.md), and run P's own read over its four
START cycles after the move is the one that sees the drift. On
signoff/pending (loop_p_start_ff). The 40 ps limit's timing noise shows
in single cycles (ff: 87.1, then 78.2 ps), which is why the correction
is read from the DCO's tap and not from fb.

Run S's lock figures are those of the whole run at a69e09b at ff to the
printed digit (the same fitted parameters); at tt and ss they are the
development runs' of the section before (the same parameters again). The
transistor loop (T2) held its lock points at -65.9 ps (tt) and -66.7 ps
(ss) at 40 ps in the whole run at a69e09b; run S's lie 15 ps either side.

The whole `.ci/run` at 4e62c91 gave every figure of the table above at
tt, ss and ff to the printed digit but the costs (T1 0.79, 0.71, 1.23; run
P 1.15, 1.04, 1.20 s a simulated ns at tt, ss, ff, beside the other
benches; docs/notes/ci-budget.md).

### Run S's step limit at ss

The halving rule at ss, which the first tables had not covered:
`tclsh benches/dev/settle.tcl ss 59 375 1.200064e9 7.421e4 8.07068e-5 40
274.56 86.24 10 h10` and the same with `5 h5` (the corner's parameters
as the bench's run S printed them: the fb edges are its ramps / 1.25).
The two runs agree to 0.0095 ps in every one of their 63 cycles (lock
point -64.2099 and -64.2092 ps, phase_pp_ps 8.94 in both, held at cycle
42): 10 ps meets the rule at ss over the whole run, with no decision
tipped. The same run from the bench's own unrounded parameters (f_free,
k_fine and p00 to full precision, fb's edges as read) follows the dev
run within 0.027 ps for 35 cycles, then parts at a decision at the
balance and settles to a lock point 17 ps away (-81.5 ps, phase_pp_ps
5.71 against 8.94): after the slew, at ss's small proportional step
(1.56 ps a cycle), the last-20 window samples a wander of the lock point
of some 20 ps that a tipped decision moves from run to run. That
wander is the loop's own (behavioural oscillator, no noise) and not the
step limit's; it is within the lock row by a factor of 3 or more, and it
belongs to the wander that the noise work must explain (RV-15).

### ss at -40 C

`signoff sim signoff/damlock.toml loop --corner ss --at temp=-40 --out
build/cross_ss_m40` at a813c5e (beside the runs above): code search band
59, fine 438; T1 +6379 ppm, corrected to fine 370, T1' -285 ppm; run S
12.35 ps (3.85 ps rms), lock point -91.6 ps, a 131.6 ps step held at
cycle 38, ratio 23.9993; run P 9 up and 0 dn, -4.8 / +196.1 ppm (a step
of +200.8 ppm against prop_track_ppm 137.2), 24.0043, 4.76 mW. The bench
locks at slow and cold, where T2 from +55 ps had reached its cap
(docs/notes/crossings.md).

## Run P at the convergence rule's setting, placing its own reference (the bench since 1088108)

Two things changed in run P. It runs at the setting the convergence run
asks for, 8 ps with reltol 1e-5 (docs/notes/loop-step-limit.md), in
place of 40 ps with ngspice's default tolerance; and it takes its
reference from its own read of the DCO's free frequency in START, in
place of T1''s. benches/lib/loopmeas.tcl lm::place (known-answer tests
in tests/test_loopmeas.py): run P starts on the 50 MHz PULSE reference
from the operating point as T1 does, at the corrected fine code, pauses
1 ns after the reference's fall following edge 13 (where the source is
low), reads the free frequency over the six fb periods before edge 13
and fb's phase there, and alters the PULSE source so that from edge 14
on its period is N over that read and its edges put fb - ref_in at run
S's lock point + 80 ps at TRACK's first decision (edge 18), for a DCO
that keeps the frequency it was read at. It sets reltol 1e-5 in the
same pause (a tolerance set in a paused run acts on resume; the step
limit does not: docs/notes/loop-step-limit.md) and runs to 0.6 periods
after its tenth tracking cycle. Every figure of run P (the count, the
correction over the four START cycles after the move and the ten
tracking cycles, the decisions, the power) comes from the part after
the pause. A read more than 0.5 % from 1.2 GHz ends the run at the
pause and fails the bench. With run P reading its own frequency at the
corrected code, it is T1's run once more, and the two-run form no longer
runs T1'; run S, which runs before run P, takes its free frequency at
the corrected code from T1's read and the code search's gain (its
oscillator and its reference are set from the same figure, so it starts
in lock in frequency either way).

T1 runs at 8 ps too, so that its read corrects the code for run P's
setting (at the same fine code the DCO runs some 0.5 % faster at 8 ps
than at 40 ps), with reltol 1e-4: at 8 ps with the default tolerance T1
stopped at ff (-40 C) at 30 ns, the reference's first edge after the
operating point ("Timestep too small", the trouble node moving between
vref's branch and the bias cell's devices from run to run). From that
deck, cut to 40 ns (runt1.sp of `signoff sim signoff/damlock.toml loop
--corner ff`, development runs of one process each): 8 ps and 10 ps with
the default tolerance stopped there, and so did 8 ps with itl4 = 40 and
with reltol 5e-4; 8 ps with reltol 1e-4, 8 ps with 1e-5, 8 ps with
method=gear and 20 ps with the default went past it. The lead-in of run
P, the same deck as T1 up to its pause, runs at 1e-4 as well.

Development runs of the bench at 1088108, `signoff sim
signoff/damlock.toml loop --corner CORNER --out build/rule_CORNER` for
tt, ss and ff, the three started together with three other ngspice runs
on the machine (load 4 to 6); schematic, behavioural DCO and dividers in
run S:

| | tt | ss | ff |
|---|---|---|---|
| code search: band, fine, fine gain | 52, 407, 107.6 kHz | 59, 337, 74.2 kHz | 41, 520, 129.3 kHz |
| T1 at 8 ps, reltol 1e-4: read; corrected fine | +5789 ppm; 342 | +2971 ppm; 289 | +6140 ppm; 463 |
| run S: last 20 cycles, lock point, held at | 12.09 ps (3.53 rms), -49.8 ps, 33 | 5.71 ps (1.49 rms), -81.5 ps, 45 | 14.57 ps (3.96 rms), -33.5 ps, 28 |
| run P: its own read at edge 13 | -282 ppm | -112 ppm | -121 ppm |
| run P: fine gain in the core from T1's and P's reads | 112.1 kHz | 77.1 kHz | 131.8 kHz |
| run P: placed at (target at edge 18) | +30.2 ps | -1.5 ps | +46.5 ps |
| run P: fb - ref_in at edges 14, 18 (TRACK's first decision), 28 | +28.4, +22.0, -20.0 ps | -3.5, -14.4, -59.0 ps | +45.2, +35.9, -18.4 ps |
| run P: decisions in its ten cycles | 9 up, 0 dn | 9 up, 0 dn | 9 up, 0 dn |
| run P: DCO against the reference before / in TRACK; correction_ppm | +79.4 / +218.3; +138.9 | +137.1 / +228.6; +91.5 | +115.6 / +280.8; +165.2 |
| prop_track_ppm (the pair beside T1) | 123.4 | 80.7 | 141.7 |
| run P: ratio (count), power_mw | 24.0051, 8.46 mW | 24.0054, 7.56 mW | 24.0065, 9.42 mW |
| cost: T1, S, P (s of one thread; s a simulated ns) | 551 (1.95), 220 (0.15), 1795 (3.09) | 553 (1.96), 244 (0.15), 1459 (2.52) | 671 (2.37), 210 (0.16), 2080 (3.58) |
| the chain (code search to the end), minutes | 44.2 | 38.5 | 50.7 |

(fb - ref_in from runp.txt at VDD/2, the nearest fb edge to each
reference edge; the corners' supplies are 1.8, 1.71 and 1.89 V.) At
every corner run P now starts in lock in frequency and its phase moves
toward run S's lock point over its ten cycles, smoothly, 4.2, 4.5 and
5.4 ps a cycle at tt, ss and ff: at ff it had moved away (+60 to +97 ps)
when its reference came from T1''s read at 40 ps (signoff/pending
loop_p_start_ff, which this removes). Between the read and TRACK the
DCO still runs 80 to 140 ppm fast of its read (the START cycles after
the move, at the tighter tolerance), so fb reaches TRACK 6 to 10 ps
earlier than placed; the cause (the DCO's drift after its start or the
tolerance's change at the pause) was not separated. The correction has
the sign of the decisions at every corner and the size of the
proportional step plus a few ppm of integral (138.9 against 123.4, 91.5
against 80.7, 165.2 against 141.7 ppm); the counts sit 0.005 to 0.0065
above 24 because run P is still 15 to 30 ps from the lock point at its
end, the DCO running fast to close it. Against run P at 40 ps (the whole
run at 4e62c91): counts 24.0062 / 24.0035 / 23.9973, corrections +131.6 /
+75.7 / +142.7 ppm, the same signs and power to 0.01 mW.

With T1 reading at edge 9 over two fb periods (bbe53be; `signoff sim
signoff/damlock.toml loop --corner tt --out build/fin_tt` and `--corner
ff --out build/fin_ff`, the two together at load 2 to 5): T1's read
+5778 ppm at tt and +6137 ppm at ff (at edge 13 over six periods: +5789
and +6140), corrected to fine 343 (tt; 342 before) and 463 (ff, as
before), at 334 and 400 s in place of 551 and 671. At ff every figure
of run S and run P is the one above to the printed digit (the same fine
code); at tt run P read -189 ppm, 9 up and 0 dn, +139.0 ppm, 24.0050,
8.46 mW, and run S 12.09 ps, lock point -49.7 ps. The chain took 41.1
minutes at tt and 47.1 at ff (run P 1850 and 2156 s). Since 89897bb
run S runs beside run P's lead-in (docs/notes/loop-step-limit.md), which
takes its 3.5 to 4 minutes out of the chain; no development run of that
commit but a 40 ps check of the mechanism
(`DAMLOCK_LOOP_TMAX_PS=40 DAMLOCK_LOOP_RELTOL=1e-3 signoff sim
signoff/damlock.toml loop --corner tt --out build/chk40b_tt`: run P
waited at its pause for the file and placed itself from it; its figures
are not the bench's, since there the tolerance went from 1e-4 to 1e-3 at
the pause and the DCO slowed by some 3800 ppm with it).

Run S's figures at tt differ from 4e62c91's (12.09 against 11.64 ps,
lock point -49.8 against -50.3 ps) because its free frequency and fine
code are now the corrected code's prediction (fine 342 at 1.199952 GHz)
rather than T1''s read at fine 394: the same loop, a different sigma-
delta pattern of the fine code's fraction. At ss and ff they are the
same to the printed digit.

## What is not done

- The dev runs of the tables above used first guesses; in the loop
  bench every parameter is the corner's own fit (above).
- The comparison with transistors is at tt only, from a T2 run at an
  earlier commit; no tt run with the corner's own fitted p00 was made.
- The GEAR and NOEDGE failures were not provoked in a run (CAP was, at
  ff); their checks are the loop bench's T2 checks, applied to this log.
