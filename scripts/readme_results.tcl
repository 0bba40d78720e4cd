# Copy the results table of a sign-off run into README.md, between the results markers.
#   tclsh scripts/readme_results.tcl build/signoff/ldo/spec/table.md "where the run was made"
# The table is signoff's spec/table.md as it stands; the lines around it say which run made it.
# A missing table, a table without rows or a README without both markers is an error.

proc fail {msg} {
    puts stderr "readme_results: $msg"
    exit 1
}

if {[llength $argv] != 2} {
    fail "usage: tclsh scripts/readme_results.tcl TABLE WHERE"
}
lassign $argv table where

if {![file readable $table]} {
    fail "no table at $table"
}
set fh [open $table]
set rows [split [string trim [read $fh]] "\n"]
close $fh
if {[llength $rows] < 3 || ![string match "| Row |*" [lindex $rows 0]]} {
    fail "$table is not a results table"
}

set fh [open README.md]
set text [read $fh]
close $fh
set begin "<!-- results begin: written by scripts/readme_results.tcl -->"
set end "<!-- results end -->"
set i [string first $begin $text]
set j [string first $end $text]
if {$i < 0 || $j < $i} {
    fail "README.md lacks the results markers"
}

set body "$begin\n"
append body "Figures from `signoff run signoff/ldo.toml` $where. Every row simulates the drawn core (ldo_erramp,\n"
append body "ldo_buffer and ldo_detector) from its capacitance extraction and the other blocks from their transistor netlists\n"
append body "in ip/, which signoff's status words call \"on the schematic\". The model's rows come from the real-number model\n"
append body "beside a transistor step, the logic's from RTL simulation and the flow's from the routed decoder. Every missed\n"
append body "row stands in signoff/pending, and doc/datasheet.rst names the source of each row.\n\n"
append body [join $rows "\n"]
append body "\n"
set text "[string range $text 0 [expr {$i - 1}]]$body[string range $text $j end]"

set fh [open README.md w]
puts -nonewline $fh $text
close $fh
puts "README.md: [expr {[llength $rows] - 2}] rows from $table"
