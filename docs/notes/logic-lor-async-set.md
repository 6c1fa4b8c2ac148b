# logic: Yosys refused the asynchronously set loss flags

**What failed.** `yosys -p "read_slang -I rtl rtl/*.sv --top
damlock_logic; synth -top damlock_logic"` stopped with "multiple
asynchronous loads unsupported" on the ref-domain flops of lost_s and lor.

**Cause.** Those flops had an asynchronous reset and an asynchronous set
(the timer's flag, so that they rose with the ref domain stopped); the
slang front end takes one asynchronous load a process.

**Fix.** The flag reaches lost_s and lor through an OR with plain
ref-domain flops: lost_s = lost_a | ls1 | ls2 (ls1 and ls2 sample lost_a
on ref_clk), lor = lor_r | lost_a (lor_r set by lost_s, cleared on
entering TRACK and in IDLE). The flag falls only after two or more edges
of the timer's clock that follow the reference's return, so the first ref
edge after a loss still sees it. Yosys then finished with one latch (the
clock gate), and `make rtl-test` passed as before.
