# pintrap: the front end's runs.
#   make cal           the start-up search at the typical corner: searched code, best code, rejection
#   make test          all that CI runs: tcltests, the logic bench, the whole sign-off, the pending list
#   make sim BENCH=tune CORNER=ss_hot   one bench at one corner while designing
#   make logic         the calibration logic's bench alone (Icarus)
CONFIG  := signoff/pintrap.toml
BENCH   ?= cal
CORNER  ?= tt
BUILD   := build
IVERILOG ?= iverilog
VVP      ?= vvp

.PHONY: test tcltest logic cal sim signoff pending

test:
	@mkdir -p $(BUILD); status=0; \
	tclsh tests/all.tcl || status=1; \
	$(MAKE) -s logic | tee $(BUILD)/logic.log || status=1; \
	grep -q '^failures = 0$$' $(BUILD)/logic.log || status=1; \
	signoff run $(CONFIG) | tee $(BUILD)/signoff.log; \
	verdict=$$(tail -n 1 $(BUILD)/signoff.log); \
	case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1;; esac; \
	echo "== signoff/pending (open items, printed with their figures and reasons) =="; \
	cat signoff/pending; \
	echo "signoff verdict: $$verdict"; \
	if [ $$status -eq 0 ]; then echo "test: 3 passed, 0 failed"; else echo "test: some of 3 failed"; fi; \
	exit $$status

tcltest:
	tclsh tests/all.tcl

logic: | $(BUILD)
	@$(IVERILOG) -g2012 -Wall -o $(BUILD)/pintrap_cal_tb.vvp rtl/pintrap_cal.sv tb/pintrap_cal_tb.sv
	@$(VVP) -n $(BUILD)/pintrap_cal_tb.vvp | grep -v '\$$finish'

cal: | $(BUILD)
	signoff sim $(CONFIG) cal --corner tt | tee $(BUILD)/cal_tt.log
	@echo "== make cal: signoff sim $(CONFIG) cal --corner tt, `date -u '+%F %H:%M'` UTC"; \
	grep -E '^cal tt' $(BUILD)/cal_tt.log | tr ', ' '\n\n' | \
	  grep -E '^(code|best_code|code_error|search_ns|rej_db|rej_band_db|rej_untrimmed_db)=' || \
	  { echo "make cal: the cal bench printed no figures"; exit 1; }

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

$(BUILD):
	@mkdir -p $(BUILD)
