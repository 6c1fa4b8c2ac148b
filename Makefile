# damlock: make targets.

# ---- logic: rtl/, tests/rtl/, benches/lib/logic.tcl, benches/decks/loop_behav.tcl
# build       compile the logic for d_cosim: build/logic/damlock_logic.vvp
# rtl-test    self-checking Icarus benches in tests/rtl (N passed, N failed,
#             N listed misses; MISS lines name the requirements not met yet)
# logic-bench the cocotb bench (tests/cocotb) around the model's analog side,
#             as signoff runs it (benches/logic.tcl): FAIL, MISS and INFO
#             lines, then failures = N and reset_unknown = N (run folder:
#             LOGIC_BENCH_DIR, default build/logic-bench)
# loop-behav  behavioural loop deck around the logic through d_cosim; prints
#             its figures (run folder: LOOP_BEHAV_DIR, default build/loop-behav)
# LOGIC_INC   extra include directories after rtl/ (rtl/damlock_k.svh is
#             generated; a run may point at a stand-in copy)
LOGIC_INC ?=
LOGIC_SRC := $(sort $(wildcard rtl/*.sv))
LOGIC_IFLAGS := -I rtl $(addprefix -I ,$(LOGIC_INC))
RTL_TESTS := tb_damlock_logic tb_damlock_selfosc tb_damlock_dacsel
LOOP_BEHAV_DIR ?= build/loop-behav
LOGIC_BENCH_DIR ?= build/logic-bench

.PHONY: build rtl-test loop-behav logic-bench

build: build/logic/damlock_logic.vvp

build/logic/damlock_logic.vvp: $(LOGIC_SRC) $(wildcard rtl/*.svh)
	@mkdir -p build/logic
	iverilog -g2012 -s damlock_logic $(LOGIC_IFLAGS) -o $@ $(LOGIC_SRC)

rtl-test:
	@mkdir -p build/rtl-test
	@set -e; for tb in $(RTL_TESTS); do \
	  iverilog -g2012 -s $$tb $(LOGIC_IFLAGS) -o build/rtl-test/$$tb.vvp \
	    $(LOGIC_SRC) tests/rtl/loop_model.sv tests/rtl/$$tb.sv; \
	  echo "== $$tb"; \
	  if vvp -n build/rtl-test/$$tb.vvp > build/rtl-test/$$tb.log 2>&1; then rc=0; else rc=1; fi; \
	  grep -E '^(FAIL|MISS|INFO)|passed, .* failed' build/rtl-test/$$tb.log || true; \
	  if [ $$rc -ne 0 ]; then echo "$$tb failed (log build/rtl-test/$$tb.log)"; exit 1; fi; \
	done

logic-bench:
	SIGNOFF_DIR=$(LOGIC_BENCH_DIR) tclsh benches/logic.tcl

loop-behav:
	tclsh benches/decks/loop_behav.tcl $(LOOP_BEHAV_DIR) $(LOGIC_INC)
# ---- end of logic targets

# ---- project targets
# test        unit tests (measurement code, logic benches), then the whole
#             sign-off, then the pending list
# loop        the typical closed loop on transistors; its figures and
#             docs/plots/lock_transient.png
# fit-k       refit the self-oscillation ratio k at tt (rtl/damlock_k.svh)
SIGNOFF_JOBS ?= $(shell nproc)
LOOP_DIR := build/signoff/damlock.sim.loop/spec/loop/tt

.PHONY: test unit loop fit-k

unit:
	python3 -m pytest -q tests

test: build unit rtl-test
	@rc=0; signoff run -j $(SIGNOFF_JOBS) signoff/damlock.toml || rc=$$?; \
	  echo "---- signoff/pending"; cat signoff/pending; exit $$rc

loop:
	signoff sim signoff/damlock.toml loop --corner tt
	python3 benches/plot_lock.py $(LOOP_DIR)/settle/settle_errors.txt docs/plots/lock_transient.png \
	  "loop bench, tt, schematic, N = 24: run S (behavioural DCO and dividers)"

fit-k:
	tclsh benches/fit_k.tcl
