# ==============================================================================
# run_split.tcl  Extraction of the kit pad with a split substrate
# ==============================================================================

set root   [file normalize [file join [file dirname [info script]] .. ..]]
set out    [file join $root build kit_extract]
set cell   sg13g2_IOPadOut16mA
set kit_io [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_io]

# The core strips of the pad begin above the substrate band, which ends at
# y 140.35, so the split runs along y 141.
set split  141.0

proc fail {message} {
    puts stderr "run_split: $message"
    exit 1
}

cd $root
file delete -force $out
file mkdir $out
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set gds [file join $out $cell.gds]
if {[catch {exec $python [file join $root studies kit_extract split_substrate.py] \
                [file join $kit_io gds sg13g2_io.gds] $cell $gds $split 2>@1} said]} {
    fail $said
}

# Configuration as signoff/kit_compare.toml, on the split copy
set config [file join $out kit_split.toml]
set handle [open [file join $root signoff kit_compare.toml]]
set text [read $handle]
close $handle
if {![regsub {(?n)^layout\s*=.*$} $text "layout    = \"build/kit_extract/$cell.gds\"" text]} {
    fail "signoff/kit_compare.toml has no layout line"
}
set handle [open $config w]
puts -nonewline $handle $text
close $handle

catch {exec signoff extract build/kit_extract/kit_split.toml $cell 2>@1} said
puts [string trim [regsub {\n?child process exited abnormally$} $said ""]]
