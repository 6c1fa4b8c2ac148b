# The loop at the crossings: ss at -40 C and ff at 125 C (outside CI)

For the current-fed ring, slow-and-cold and fast-and-hot bound the DCO's
range (the locked corners pair slow with hot and fast with cold). The
loop's rows lock and count run at tt, ss and ff at their own
temperatures only; these two runs are the loop bench once at each
crossing, outside CI. Every figure here is from the schematic (estimated
wire loads), made by the loop bench (benches/loop.tcl) at commit cd04381,
48 tracking cycles, 40 ps step limit. The machine held eight to ten other
ngspice processes throughout, so the costs are two to three times those
of a quiet machine.

Commands (from the project's root):
- ss, -40 C: `signoff sim signoff/damlock.toml loop --corner ss --at
  temp=-40 --out build/cross_ss_m40`
- ff, 125 C: `DAMLOCK_LOOP_AT_FF=1 signoff sim signoff/damlock.toml loop
  --corner ff --at temp=125 --out build/cross_ff_125` (the variable lifts
  the bench's stop at ff for this development run; CI's command does not
  set it, and the bench keeps the stop)

## Why the bench could not run there before

At ss, -40 C the code search (the DCO alone on the core's tap loads, in
its first nanoseconds) put the DCO at 1.19994 GHz with band 59, fine 438,
and T1 then read it in the core 0.64 % fast, over the bench's 0.5 %
guard. The bench now corrects the fine code from T1's read where it is
more than 0.1 % off and runs T1 once more (T1', docs/notes/loop-runtime.md).

## The correction

| crossing | search: band, fine, gain | T1 read | corrected fine | T1' read | gain in the core |
|---|---|---|---|---|---|
| ss, -40 C | 59, 438, 111.7 kHz | 1.207613 GHz (+6344 ppm) | 370 (-68) | 1.199653 GHz (-289 ppm) | 117.1 kHz |
| ff, 125 C | 42, 501, 90.95 kHz | 1.200923 GHz (+769 ppm) | none (within 0.1 %) | - | - |

At ss, -40 C one correction at the search's gain (5 % under the gain in
the core) brought the read from +0.63 % to -0.03 %; T2 then ran at fine
370 with its reference at N / 1.199653 GHz (f_lock_ghz 1.19965,
ref_offset_ppm -289). At ff, 125 C T1 read +0.077 %, and T2 ran at the
search's code (f_lock_ghz 1.20092, ref_offset_ppm +769).

## Lock and count

| crossing | phase_pp_ps | phase_rms_ps | ratio | power_mw | f_lock_ghz | phase_predict_err_ps | phase_step_ps | track_step_ps | settle_cycles | settled_cycles | lock_point_ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, -40 C | 20.66 | 6.69 | 24.0005 | 4.76 | 1.19965 | 13.5 | 126.2 | 2.80 | 28 | 20 | -86.4 |
| ff, 125 C | 41.57 * | 11.61 * | 24.0015 * | 10.22 * | 1.20092 | 15.7 | (failed, below) | | | | |

At ss, -40 C the loop locks: both rows' limits (at most 50 ps, 23.9 to
24.1) are met there. T2's own read of the free frequency was 1.199535
GHz, 98 ppm under T1''s, and the prediction of fb's phase at edge 13 was
13.5 ps off, so TRACK began at +40 ps instead of +7 and the step was
126 ps. The error slewed at 2.8 ps a cycle to -93 ps by cycle 31 (28
cycles to the 10 % band), stayed near -93 for some 8 cycles, and rose
to -73 ps by cycle 45 before falling to -83 at the end: over the last
20 cycles it spans -93.7 to -73.0 ps. step_response accepted the tail
(its line moves 14.0 ps over the last 20 cycles, over 10 % of the step
but under the 19.3 ps spread about that line), but
with 20 settled cycles the lock figures sit on the end of the settling,
not on a held lock point; a longer tracking run at this crossing is
where the spread of a held lock would be read.

At ff, 125 C the bench failed at the step measurement ("the last 20
cycles still slew: their error moves 35.2 ps", step 46.4 ps, spread
about the line 24.7 ps), so it printed no lock figures; the row's
figures marked * were computed from that run's runt2.txt with
benches/measure.py's phase_pp, phase_rms, ratio and mean_between on the
bench's columns and window (vdd 1.89 V), not printed by the bench. From
+25 ps at TRACK's first decision the error fell steadily, about 1.5 ps a
cycle, to -47 ps at cycle 46 and -26 at the last: no lock point was
reached in 48 cycles, and the 41.6 ps spread is a slewing tail, not a
lock. T2's own read was 1.200841 GHz, 68 ppm under T1's (the reference
followed T1's, +769 ppm): a frequency offset the integral had to take up,
as at ss in the run of docs/notes/loop-runtime.md. Lock at ff, 125 C is
therefore not shown by this run.

## Costs

cost_* figures (wall seconds of one ngspice thread, and s a simulated
ns), and each command's wall time from its start to its last figure:

| crossing | code search | T1 (283 ns) | T1' (283 ns) | T2 | whole command |
|---|---|---|---|---|---|
| ss, -40 C | about 2 minutes | 599 (2.11) | 543 (1.92) | 1906 for 1353 ns (1.41) | 53 minutes |
| ff, 125 C | about 1.5 minutes | 482 (1.70) | not run | 2847 for 1350 ns (2.11) | 60 minutes |

At ff, 125 C the deck ran at 1.7 s a ns in T1 and 2.1 in T2, about tt's
2.35 and 2.44 in the same hours: the Newton trouble at ff is a cold one (docs/notes/loop-runtime.md,
the fourth trap: the code search's deck at ff, -40 C took 12.1 iterations a point, at ff, 25 C 5.3),
and this crossing is hot. The bench's stop at ff stays for ff at its own
temperature, -40 C, which these runs did not measure.

## Again at 0b64744: T2 from +55 ps, the two-run form at ff

Commands (from the project's root, each alone in its own checkout, with
six replay runs on the machine):
- ss, -40 C: `signoff sim signoff/damlock.toml loop --corner ss --at temp=-40`
- ff, 125 C: `signoff sim signoff/damlock.toml loop --corner ff --at temp=125`
  (at ff the bench now runs the two-run form by default)

**ff, 125 C: lock and count met.** T1 read 1.201131 GHz (+943 ppm, within
0.1 %, so no T1'; band 42, fine 501). Run S
(behavioural oscillator and dividers fitted at the crossing, 10 ps
limit): 9.77 ps over its last 20 cycles, 3.00 ps rms, 23.9994, lock
point -34.3 ps; a 74.3 ps step settled in 24 cycles and held at cycle
33. Run P (ten tracking cycles on transistors): 9 up and 0 down
decisions, the DCO against the reference -103.2 ppm in the 4 START
cycles before them and -48.3 ppm in them (a step of +54.8 ppm, the
right sign), 23.9987 DCO cycles a reference cycle, 10.25 mW.

**ss, -40 C: T2 reached the cap.** T1 read +6379 ppm; T1' at fine 370
read -285 ppm. T2 began TRACK at +91 ps, not +55 (a 36 ps prediction
error, as in the first run here), and its error first rose, to +104 ps
by cycle 6, before the loop slewed it down, 1 to 2 ps a cycle at first and 7 to 12 by the end: -80
ps at cycle 50, still falling toward the lock point (-86 ps in the first
run), with no 10-cycle window within 10 % of the step. The bench failed
("the error did not hold ... by TRACK's cycle 50"), so no lock figures.
From +7 ps (the first run) the same crossing started at +40 ps and
settled in 28 cycles; the larger start that the tt corner's wander
needs (docs/notes/loop-hold-step.md) is too much here. The rise at the
start is the frequency offset: T2's DCO runs slower than the reference
set from T1''s read (the first run's T2 read 98 ppm under T1''s, and at
ff, 125 C run P's DCO sat 103 ppm under the reference before TRACK), so
fb falls behind until the integral takes the offset up. On
signoff/pending (loop_ss_cold).

## Again at a813c5e: the two-run form at every corner

Since a813c5e the loop bench runs the specification's two-run form at
every corner (docs/notes/loop-two-run.md, "The two-run form at every
corner"); DAMLOCK_LOOP_WHOLE=1 now runs the whole transistor chain for a
development run, at any corner, in place of DAMLOCK_LOOP_AT_FF=1 above.

- ss, -40 C: `signoff sim signoff/damlock.toml loop --corner ss --at
  temp=-40 --out build/cross_ss_m40` at a813c5e, the machine at load 8
  to 10. **Lock and count met.** Code search band 59, fine 438; T1
  +6379 ppm, corrected to fine 370; T1' -285 ppm (as in the runs above).
  Run S (10 ps limit): 12.35 ps over its last 20 cycles, 3.85 ps rms,
  lock point -91.6 ps, a 131.6 ps step settled in 29 cycles and held at
  cycle 38, ratio 23.9993. Run P, placed 80 ps late of S's lock point
  (-11.6 ps): 9 up and 0 down decisions, the DCO against the reference
  -4.8 ppm in the 4 START cycles before them and +196.1 ppm in them (a
  step of +200.8 ppm, the right sign; prop_track_ppm 137.2 there), 24.0043
  DCO cycles a reference cycle, 4.76 mW. loop_ss_cold leaves
  signoff/pending with this run. Costs: T1 179 s, T1' 140 s, run S 224 s,
  run P 274 s (0.47 s a simulated ns).
- ff, 125 C: `signoff sim signoff/damlock.toml loop --corner ff --at
  temp=125 --out build/cross_ff_125` at cebca02 (the bench as at
  a813c5e), the machine otherwise idle. **Lock and count met.** Code
  search band 42, fine 501; T1 +943 ppm (within 0.1 %, no T1'). Run S
  (10 ps limit): 9.77 ps over its last 20 cycles, 3.00 ps rms, lock point
  -34.3 ps, a 74.3 ps step settled in 24 cycles and held at cycle 33,
  ratio 23.9994 (as at 0b64744). Run P, placed 80 ps late of S's lock
  point (+45.7 ps): 9 up and 0 down decisions, the DCO -148.4 ppm against
  the reference in the 4 START cycles before them and +26.1 ppm in them
  (a step of +174.5 ppm, the right sign; prop_track_ppm 99.4), 24.0005,
  10.25 mW. As at ff, -40 C (docs/notes/loop-two-run.md), run P began
  slow of T1's read, so its phase barely moved in ten cycles: fb - ref_in
  at its last twelve reference edges 77.3, 75.1, 73.3, 72.9, 78.9, 73.4,
  70.5, 84.1, 74.1, 73.5, 72.2, 68.1 ps (benches/measure.py edges on
  runp.txt at VDD/2). Costs: T1 218 s, run S 201 s, run P 362 s.

## Again at 831c2c2: run P at the convergence rule's setting, placing its own reference

The loop bench as the whole run at 49076fd ran it (the commits after it
change docs only): T1 at 8 ps with reltol 1e-4, run S at 10 ps beside
run P's lead-in, run P at 8 ps with reltol 1e-5 from its pause in START,
where it reads the DCO's free frequency and moves its reference to it
(docs/notes/loop-two-run.md). `signoff sim signoff/damlock.toml loop
--corner ss --at temp=-40 --out build/cross2_ss_m40` and `signoff sim
signoff/damlock.toml loop --corner ff --at temp=125 --out
build/cross2_ff_125`, the two together on an otherwise idle machine;
schematic, run S's oscillator and dividers behavioural:

| | ss, -40 C | ff, 125 C |
|---|---|---|
| code search: band, fine | 59, 438 | 42, 501 |
| T1 read; corrected fine | +9798 ppm; 333 | +5609 ppm; 427 |
| run S: last 20 cycles, lock point, held at | 12.27 ps (3.81 rms), -91.5 ps, 38 | 9.77 ps (2.96 rms), -34.1 ps, 33 |
| run P: its own read | -868 ppm | -105 ppm |
| run P: fb - ref_in at edges 14, 18 (TRACK's first decision), 28 | -12.0, -14.2, -54.2 ps | +43.9, +32.4, -11.5 ps |
| run P: decisions; correction_ppm (prop_track_ppm) | 9 up, 0 dn; +179.5 (137.2) | 9 up, 0 dn; +81.6 (99.4) |
| run P: ratio (count), power_mw | 24.0049, 4.78 mW | 24.0053, 10.19 mW |
| cost: T1, S, P (s of one thread) | 278, 227, 1060 | 342, -, 1649 |

(fb - ref_in from runp.txt at VDD/2, 0.855 and 0.945 V.) Both crossings
lock, with the count in its band and a correction of the decisions'
sign, and at both run P's phase now moves toward run S's lock point
over its ten cycles (4.0 and 4.4 ps a cycle). At ff and 125 C it had
stayed at 68 to 84 ps when run P took its reference from T1''s read at
40 ps (cebca02, above).
