# Controller leakage

read_liberty $::env(LEAKAGE_LIB)
read_db $::env(LEAKAGE_ODB)

# Sum the leakage of every instance
sta::redirect_string_begin
report_power -digits 6
set report [sta::redirect_string_end]
if {![regexp -line {^Total\s+\S+\s+\S+\s+(\S+)\s+\S+} $report -> watts] || ![string is double -strict $watts]} {
    error "report_power gave no total leakage"
}
puts [format "controller_leakage_nw = %.1f" [expr {$watts * 1e9}]]
