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
chain deck reduced to its operating point, with and without the bench's
1 GOhm shunt and with the TSPC cells and the mux left out in turn, and
prints how ngspice found each operating point:

    tclsh benches/dev/chain_op.tcl tt -40
