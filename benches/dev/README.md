# benches/dev: development scripts

Scripts that made the figures of docs/notes/dco-header-tc.md, and
replay.tcl, the step-limit convergence run of docs/notes/loop-step-limit.md. They are not
benches of signoff and CI does not run them. Each writes its decks and
waveforms under build/dev/ (DEV_DIR overrides), builds its model header from
$PDK_ROOT the way signoff does (benches/dev/devlib.tcl; the locked corners'
process, supply and resistor corner), runs one ngspice process of one thread
and prints a table. Run from the project's root, for example:

    tclsh benches/dev/kit_tc.tcl tt
    tclsh benches/dev/ring_tc.tcl ss 51 512 "80 110 150 200 270" "-40 25 125"
    tclsh benches/dev/fixed_codes.tcl tt 51 512 "-40 25 125"
    tclsh benches/dev/line_tc.tcl ff
    tclsh benches/dev/hdr_startup.tcl ss "-40 125"
    tclsh benches/dev/hdr_mc.tcl tt 200
    tclsh benches/dev/replay.tcl synth build/dev/replay/synth.seq
    tclsh benches/dev/replay.tcl run tt 40 build/dev/replay/synth.seq synth40
    tclsh benches/dev/replay.tcl table synth40 synth16 synth8

ring_tc.tcl feeds the DCO's local line from an ideal current sink in place
of XMLN: it characterises the ring against its feed current and is no
bench of the product.

chain_op.tcl (docs/notes/cmldiv-chain-op.md) writes the cmldiv bench's
chain deck reduced to its transient's operating point: as the bench
writes it (the chain's dynamic nodes stated by .ic), with the state left
out, with a 1 GOhm shunt on every node or on single named nodes (a
diagnosis), with the state as .nodeset, and with the TSPC cells and the
mux left out in turn; it prints how ngspice found each operating point,
the supply current and the chain's levels at t = 0. Variant names after
the temperature run only those:

    tclsh benches/dev/chain_op.tcl tt -40
    tclsh benches/dev/chain_op.tcl ss 125 bench free

Scripts of docs/notes/loop-runtime.md ("Where the time goes: the
profile"). profile.tcl writes the loop bench's T1 deck from the netlists of
the folder given (the project's ip/, or an older commit's in a git
worktree) and runs it, as it is (base) or with one block left out for the
measurement only (its header says what replaces each block); a variant
needs the base run of the same folder and corner first. profile_table.tcl
prints one corner's table. chain_newton.tcl, dco_newton.tcl and
rx_newton.tcl are short decks for Newton's cost of the clock chain after
the mux, the DCO on its taps and one dco_rx; their SHUNT (1 GOhm on a
cell's nodes) and DROP options are diagnoses, never product changes.
profile.tcl's PROFILE_EXTRA adds SPICE lines to one run's deck (the KLU
solver, an .ic of a node: what-ifs), and PROFILE_DECKONLY=1 writes the
deck without running it (for a deck of a length its checks refuse, run
by hand in its folder).

    tclsh benches/dev/profile.tcl tt ip base
    PROFILE_EXTRA='.options klu' tclsh benches/dev/profile.tcl ff ip base
    PROFILE_DECKONLY=1 PROFILE_EXTRA='.options klu' tclsh benches/dev/profile.tcl ff ip base 50
    tclsh benches/dev/profile.tcl ff ip rx
    tclsh benches/dev/profile_table.tcl ff ip
    tclsh benches/dev/chain_newton.tcl ff -40 30 600e6 {} plain
    SHUNT=dco_rx tclsh benches/dev/dco_newton.tcl ff -40 41 524 20 sh_rx
    DROP="xrx1 xrx2 xrx3" tclsh benches/dev/dco_newton.tcl ff -40 41 524 20 dr_rx
    tclsh benches/dev/rx_newton.tcl ff -40 20 1.2e9

Scripts of docs/notes/dco-dac-carry-timing.md. carry_toggle.tcl runs the
dac bench's toggle runs on their own (the DCO as benches/lib/dco.tcl
loads it, a band given), at a step limit given, for the step limit's
halving test; DAC_NETLIST=FILE runs another DAC netlist (an older
commit's, `git show REV:ip/dco_dac.spice > FILE`) in its place.
dac_switch.tcl runs the DAC alone (iout held at a voltage by a source, vbp
from an ideal-fed diode held by 100 nF: a development deck for a
measurement only) and prints each code change's effective switching
instant and the charge it couples against an ideal step; DAC_NETLIST as
above.

    tclsh benches/dev/carry_toggle.tcl tt 51 1.0918e5 8.333e-12 fix_t100 "32 64" 4
    DAC_NETLIST=build/dev/before.spice tclsh benches/dev/carry_toggle.tcl tt 51 1.0918e5 8.333e-12 before_t100 "32 64" 4
    tclsh benches/dev/dac_switch.tcl tt 1.35 10e-12 sw "0 1 0 2 0 4 0 8 0 16 0 7 8 7 15 16 15 31 32 31 63 64 63 0" 10e-9

The loop's settling run of the two-run form (benches/lib/settle.tcl,
docs/notes/loop-two-run.md): settle.tcl runs it on its own at a corner,
from the preset codes and the fitted DCO given on the command line (the
placement's pass 1, then the run; two ngspice processes one after the
other), and prints its figures:

    tclsh benches/dev/settle.tcl tt 52 395 1.2e9 1.1e5 1.1e-4
    tclsh benches/dev/settle.tcl ff 41 524 1.2e9 1.3e5 1.4e-4 -100

The receiver's cold, low-supply fault (docs/notes/dco-rx-cold-supply.md):
rx_follow.tcl writes the txclk bench's deck (the DCO on the core's tap
loads with the clock mux, 500 fF on clk_out) at any corner, temperature
and supply, with the codes given (BAND:FINE, one 10 ns segment each), in
CML or TSPC mode, with ip/dco_rx.spice or a candidate cell in every
receiver; it prints each segment's ring frequency, clk_out's and
cmos_b's, clk_out's duty, rx3's amplifier outputs' swing and the main
supply's current. The candidates of that note are in rx_cells/, each
the cell as at 917b323 with one change named in its first lines:

    tclsh benches/dev/rx_follow.tcl ss -40 1.71 "43:512 53:512 59:512 60:1023" base
    tclsh benches/dev/rx_follow.tcl ss -40 1.71 "43:512 53:512 59:512 60:1023" v_inv benches/dev/rx_cells/inverters.spice
    tclsh benches/dev/rx_follow.tcl ss -40 1.71 "43:512 53:512 59:512 60:1023" base_tspc ip/dco_rx.spice tspc
