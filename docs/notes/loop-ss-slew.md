# loop at ss: the tracking run still slews at its end

What failed: in the whole run at commit cb68ded (`.ci/run` in a clean
clone; README.md), the loop bench at ss stopped on its own settling
check: "the last 20 cycles still slew: their error moves 34.1 ps". At tt
the same run locked (phase spread 17.1 ps, 23.9998 DCO cycles a
reference cycle). Before this commit's latch, header and converter, the
loop at ss settled in 35 cycles after a 71.9 ps step (7.4 ps spread).

The run (schematic, loop bench at ss): T1c put the DCO free at 1.199898
GHz at fine 788, fb - ref_in -96.0 ps at edge 19; the reference edges
from 20 on moved -94.5 ps. fb - ref_in at each reference edge after
that, in ps, read from that run's runt2.txt (the nearest fb edge to each
ref_in edge at 0.855 V):

    -2 2 3 6 9 11 11 14 18 17 18 20 21 19 19 20 19 21 22 22 24 21 23 22
    24 24 21 24 21 24 24 25 24 24 24 23 22 19 19 18 20 16 15 17 12 12 12
    10 9 8 6 5 3 2 -1 1 -1 -2 -4 -7 -5 -5 -8 -7 -12 -12 -15 -18 -16 -18
    -20 -24 -22 -24 -25 -31 -29 -35 -34 -36 -36 -38 -42 -42 -43 -49 -49
    -51 -53

The error first runs away from the detector's offset at ss (about -63
ps, the model bench's det_offset at ss), holds near +24 ps for about 30
cycles, then walks down at about 1.5 ps a cycle and has not arrived
after 84 cycles. A bang-bang loop at its lock point would dither about
it instead.

The logic's decisions in the same run (up or dn read 15 ns after each
ref_in edge): none before TRACK, then **up at every one of the 84
tracking cycles**, never dn. So the loop was not dithering about a wrong
point: it was still slewing. It entered TRACK with the DCO at 1.199898
GHz free (fine 788), 85 ppm slow, so fb first fell behind (the error
rose to +24 ps) while the integral path walked the frequency up, about
2 ppm a cycle; it then moved toward the detector's offset at about 1.5
ps a cycle and would have reached it some 7 cycles after the run ended.

What is known, and what is not:
- The gear-00 step at ss is 63.7 ppm (model bench at ss, `signoff sim
  signoff/damlock.toml model --corner ss` at cb68ded), against 49.5 ppm
  in the model bench's earlier ss figures (tests/cases/model_bench_ss.toml),
  so a smaller proportional step is not the cause.
- With the DAC attempt of docs/notes/dco-dac-step-overshoot.md in the
  loop (merge 049e54e), the same bench at ss locked (spread 6.7 ps,
  settled after 25 cycles; `signoff sim signoff/damlock.toml loop
  --corner tt,ss -j 2` at 3aa02fa).
- Not separated yet: why the preset left the DCO 85 ppm slow at ss (T1c
  chose fine 788 from the phase at edge 19 of runs at 672 and 768, which
  aims at the phase rather than the frequency; at 60 ppm a code the
  frequency could be within 30 ppm), and whether the integral's rate at
  ss is what the model assumes. The next runs: the model's own tracking
  run from the same start (85 ppm slow, -2 ps) at the ss figures, and
  T1c choosing the code by frequency.

The lock and count rows stay on signoff/pending with this reason; at tt
they are met.

## After the DAC's second attempt

With the DAC of docs/notes/dco-dac-step-overshoot.md (second attempt,
commit cffadfa) the loop at ss locked again: `signoff sim
signoff/damlock.toml loop --corner tt,ss -j 2` at cffadfa, a 66.3 ps step
settled in 24 cycles, spread 10.6 ps over the last 20, lock point -64.3
ps, 24.0 DCO cycles a reference cycle (schematic). The two runs named
above (the model's tracking run from the ss start, and T1c choosing the
code by frequency) were not made; why the preset left the DCO 85 ppm slow
at cb68ded was not separated.
