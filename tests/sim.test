# Tests of sim::log_error, the reading of an ngspice log that decides whether a bench's deck
# failed: the lines of ngspice 45's own logs (the cal bench's search, cut short), one failure
# of each kind, and the report of a met `stop when`, which alone passes.
package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl sim.tcl]

set progress " Reference value :  0.00000e+00\r Reference value :  1.36400e-10\r"
set stop_log "Initial Transient Solution\n\n${progress}2 : condition met: stop  when v(done) > 1.782\ndoAnalyses: Too many iterations without convergence\n\ntran simulation interrupted\nNote: Simulation executed from .control section \n"

test log-clean {a log with no failure} -body {
    sim::log_error "Circuit: * pintrap search, corner tt\n${progress}\nNo. of Data Rows : 132744\n"
} -result ""

test log-stop {a met stop's report is not a failure} -body {
    sim::log_error $stop_log
} -result ""

test log-no-convergence {the same report with no stop before it is a failure} -body {
    sim::log_error "${progress}\ndoAnalyses: Too many iterations without convergence\n\ntran simulation interrupted\n"
} -result "doAnalyses: Too many iterations without convergence"

test log-stop-then-failure {a failure after a stop's report is still found} -body {
    sim::log_error "${stop_log}doAnalyses: Too many iterations without convergence\n"
} -result "doAnalyses: Too many iterations without convergence"

test log-timestep {timestep too small} -body {
    sim::log_error "${progress}\ndoAnalyses: TRAN:  Timestep too small; time = 3.1e-07, timestep = 1.25e-22: trouble with node \"xdut.det\"\n"
} -result "doAnalyses: TRAN:  Timestep too small; time = 3.1e-07, timestep = 1.25e-22: trouble with node \"xdut.det\""

test log-error-line {an error line} -body {
    sim::log_error "Error: measure  vdown  find(AT) : out of interval\n"
} -result "Error: measure  vdown  find(AT) : out of interval"

test log-aborted {aborted simulations} -body {
    sim::log_error "run simulation(s) aborted\n"
} -result "run simulation(s) aborted"

cleanupTests
