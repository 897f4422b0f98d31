# pintrap: the front end's runs.
#   make cal           the trim and the start-up search at the typical corner
#   make test          all that CI runs: tcltests, the logic bench, the layout, both sign-offs (the
#                      trap's, then the whole circuit's: each runs as many simulations at once
#                      as there are cores, so neither waits for a core), the pending list
#   make sim BENCH=tune CORNER=ss_hot   one bench at one corner while designing
#   make logic         the calibration logic's bench alone (Icarus)
#   make layout        the trap's GDS from layout/trap.tcl (Magic), in build/layout/
#   make extract       the drawn trap's C-only extraction (build/extracted/trap.spice) and its
#                      fingers merged (trap_merged.spice), which the whole-circuit benches simulate
#   make crossings     each block's shortest bench at the crossed corners (not in CI)
CONFIG  := signoff/pintrap.toml
TRAP    := signoff/trap.toml
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BENCH   ?= cal
CORNER  ?= tt
BUILD   := build
IVERILOG ?= iverilog
VVP      ?= vvp

.PHONY: test tcltest logic cal sim layout extract crossings

test:
	@mkdir -p $(BUILD); status=0; \
	tclsh tests/all.tcl || status=1; \
	$(MAKE) -s logic | tee $(BUILD)/logic.log || status=1; \
	grep -q '^failures = 0$$' $(BUILD)/logic.log || status=1; \
	$(MAKE) -s layout || status=1; \
	$(MAKE) -s extract || status=1; \
	signoff run $(TRAP) | tee $(BUILD)/signoff_trap.log; \
	signoff run $(CONFIG) | tee $(BUILD)/signoff.log; \
	vtrap=$$(tail -n 1 $(BUILD)/signoff_trap.log); \
	case "$$vtrap" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1;; esac; \
	verdict=$$(tail -n 1 $(BUILD)/signoff.log); \
	case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1;; esac; \
	echo "== signoff/pending (open items, printed with their figures and reasons) =="; \
	cat signoff/pending; \
	echo "signoff verdict, trap: $$vtrap"; \
	echo "signoff verdict, pintrap: $$verdict"; \
	if [ $$status -eq 0 ]; then echo "test: 5 passed, 0 failed"; else echo "test: some of 5 failed"; fi; \
	exit $$status

tcltest:
	tclsh tests/all.tcl

# under signoff each run compiles in its own folder ($$SIGNOFF_DIR), so runs side by side do not
# share one vvp file
logic: | $(BUILD)
	@d=$${SIGNOFF_DIR:-$(BUILD)}; \
	$(IVERILOG) -g2012 -Wall -o $$d/pintrap_cal_tb.vvp rtl/pintrap_cal.sv tb/pintrap_cal_tb.sv && \
	$(VVP) -n $$d/pintrap_cal_tb.vvp | grep -v '\$$finish'

cal: extract | $(BUILD)
	signoff sim $(CONFIG) cal --corner tt | tee $(BUILD)/cal_tt.log
	@echo "== make cal: signoff sim $(CONFIG) cal --corner tt, `date -u '+%F %H:%M'` UTC"; \
	grep -E '^cal tt' $(BUILD)/cal_tt.log | tr ', ' '\n\n' | \
	  grep -E '^(g|code|best_code|code_error|search_ns|rej_db|rej_band_db|rej_untrimmed_db)=' || \
	  { echo "make cal: the cal bench printed no figures"; exit 1; }

sim: extract
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

layout: | $(BUILD)
	@mkdir -p $(BUILD)/layout
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/trap.tcl > $(BUILD)/layout/magic.log 2>&1 < /dev/null || \
	  { tail -n 20 $(BUILD)/layout/magic.log; echo "make layout: magic failed"; exit 1; }
	@test -s $(BUILD)/layout/trap.gds || { echo "make layout: no build/layout/trap.gds"; exit 1; }
	@grep -E '^(layout|rseries)' $(BUILD)/layout/magic.log

extract: layout
	signoff extract $(TRAP) trap
	@test -s $(BUILD)/extracted/trap.spice || { echo "make extract: no build/extracted/trap.spice"; exit 1; }
	python3 layout/merge.py $(BUILD)/extracted/trap.spice $(BUILD)/extracted/trap_merged.spice

crossings: extract
	signoff run crossings/crossings.toml --out $(BUILD)/crossings

$(BUILD):
	@mkdir -p $(BUILD)
