# dco_rx: no output at -40 C and 1.71 V

What failed: at ss, -40 C, 1.71 V the tap receiver dco_rx did not follow
the ring from about 0.6 GHz up, so clk_out (rx3 on t3, then outbuf) and
the TSPC fallback's clock cmos_b (rx2 on t2, then tspc_div2) had no edge
while the CML path still divided and the loop still locked on fb. At tt,
-40 C, 1.71 V it stopped from the band for 1.2 GHz up. The txclk bench
(clk_out against the ring, cmos_b against half of it, at the bands for
0.8, 1.0 and 1.2 GHz and the highest code a 1.2 GHz lock reaches) read
100 % at every code there at b6e9035:

    signoff sim signoff/damlock.toml txclk --corner ss --at temp=-40
    signoff sim signoff/damlock.toml txclk --corner tt --at vdd=1.71 --at temp=-40

(tt at -40 C and 1.71 V: 0.01 % at the band for 0.8 GHz, 0.13 to 0.29 %
at 1.0 GHz, no edge at 1.2 GHz and above; at 1.8 V it followed.) No bench
had put -40 C and 1.71 V on the output path: the dco bench reads the
taps, the loop judges fb, and the duty bench is not built.

Cause: each of the receiver's two self-biased amplifiers pulls its output
y up through two pfets in series, the tail (gate on the bias side x) and
the pair (gate on a tap). At ss and -40 C the pfets' threshold is high,
and the pair's source sits well below VDD (body effect on top). With the
tap high at 1.4 V and x clamped near 0.6 V by the nfet tail, the stack
had almost no overdrive: in `tclsh benches/dev/rx_follow.tcl ss -40 1.71
"43:512 53:512 59:512"` y swung only from 0 to 0.49, 0.32 and 0.28 V at
0.81, 1.02 and 1.21 GHz, and charged at about 6 uA, never reaching the
squaring inverters' threshold.

Attempts (`tclsh benches/dev/rx_follow.tcl CORNER TEMP VDD CODES TAG CELL
[tspc]` with the candidate cells in benches/dev/rx_cells/, each the cell
as at 917b323 with one change; clk_out's duty over 8 ns windows, CML
mode; all from the schematic with the core's wire estimates):

| candidate | ss -40 C 1.71 V follows | duty tt 25 C | duty ff -40 C | duty ff 125 C | duty ss 125 C | duty ss -40 C, code 60:1023 (1.28 to 1.31 GHz) |
|---|---|---|---|---|---|---|
| as at 917b323 | no (no edge) | 49.9-50.0 % | not run | not run | not run | none |
| inverters.spice: plain inverters on the taps | yes | 53.1-53.4 % | 55.6-56.4 % | 56.5-58.7 % | 51.7 % | 52.3 % |
| no_ptail.spice: pfet tails left out | yes | 54.4-54.6 % | 56.2-56.6 % | 58.8-59.3 % | 52.8-53.3 % | 53.4 % |
| lvt_pfets.spice: every amplifier pfet low-Vt, l 0.35 um | yes | not run | not run | not run | not run | 48.0 % (the ring 1.1 % slower: the pairs' gates on the taps grow) |
| lvt_tail2.spice: the pfet tails low-Vt, 2 um | yes | 50.0-50.1 % | 50.9-51.4 % | 51.0-51.5 % | 48.1-49.3 % | 47.5 %; 45.0 % at 1.45 GHz |
| lvt_tail3.spice: the same, 3 um | yes | 50.1-50.2 % | 50.9-51.5 % | 51.1-51.7 % | 48.5-49.4 % | 48.5 %; 47.3 % at 1.45 GHz |
| the same, 4 um (the fix) | yes | 50.1-50.4 % | 50.9-51.6 % | 51.3-51.9 % | 48.7-49.5 % | 48.8 %; 48.1 % at 1.45 GHz |

The rows' codes: tt 25 C 28:512 43:512 52:512 53:1023; ff -40 C 6:512
27:512 41:512 42:1023; ff 125 C 0:512 20:512 40:512 63:1023; ss 125 C
20:512 40:512 55:512 63:1023; ss -40 C as above with 60:1023 (in TSPC
mode, `tspc` last, for the lvt_tail rows and the fix). The fix's row is
ip/dco_rx.spice (no CELL); the first row's cell is `git show
917b323:ip/dco_rx.spice > FILE`.

The inverter receiver and the tail-less one follow, but their duty leans
high, 51.7 to 59.3 %, and to 56-59 % at ff, against the 46-54 % the
output must hold; the cause of the lean was not traced. The low-Vt pfets
on the taps slow the ring by 1.1 %. Of the low-Vt tails, the wider the
tail the nearer 50 % the duty at ss and -40 C, the corner the fix is for.

Fix: the pfet tails are low-Vt devices (sky130_fd_pr__pfet_01v8_lvt,
w 4 um, l 0.35 um, its least length), in every instance (rx1, the dummy
on t1, rx2 and rx3 are one cell). The topology and the taps' load are
unchanged (the tails' gates are on x); the main supply's current in the
development deck is 0.4 to 0.5 % below the old cell's at tt, 25 C. At ss, -40 C,
1.71 V, y now swings from 0 to 1.61 V at 1.31 GHz. The txclk bench at
every corner and both temperature ends (`signoff sim
signoff/damlock.toml txclk`): clk_out within 0.36 % of the ring and
cmos_b within 0.39 % of half of it; the residue is the ring's drift in
the last window, after the step to fine 1023, seen through the
receiver's delay. The whole `.ci/run` at d0a8c10 read the same 0.36
and 0.39 %. At tt, -40 C, 1.71 V (`--corner tt --at vdd=1.71 --at
temp=-40` at 44c69c4, outside CI): clk_out within 0.28 % and cmos_b within 0.29 %.

The other supply end at -40 C, outside CI (at 122435e, the cell as at
44c69c4; schematic): `signoff sim signoff/damlock.toml txclk --corner ff
--at vdd=1.71 --at temp=-40` 0.26 % and 0.25 %, and `--corner ss --at
vdd=1.89 --at temp=-40` 0.29 % and 0.07 % (clk_out, cmos_b). ss and ff
at 125 C were run only at their corners' own supply (1.71 and 1.89 V).
