* pintrap: the whole front end, the level above the five leaf cells (included by the benches).
* in    RF input at the pad node (the bench's rf_port supplies the pad and the DC block)
* out   RF output into the mixer; its DC is the LNA's
* iref  50 uA from the bench into the bias block
* code0..code4  trap bank code, code0 the LSB; calm, store, strobe from the calibration logic
* cmp   comparator decision to the logic
.subckt pintrap in out vdd vss iref code0 code1 code2 code3 code4 calm store strobe cmp
xbias iref vdd vss vbn vbc vbt vbd vbp bias
xlna  in out calm vdd vss vbn vbc lna
xtrap out code0 code1 code2 code3 code4 vdd vss vbt trap
xdet  out det vdd vss vbd det
xcmp  det store strobe cmp vdd vss vbp cmp
.ends pintrap
