#======================================================================
# fake_tool.tcl    stand-in for iverilog or vvp in the sar tests
#======================================================================
# Usage: tclsh fake_tool.tcl STATUS SEARCH RESET ARGUMENTS...
# Prints file SEARCH or RESET, after the testbench that the arguments
# name, and exits with STATUS. A file given as - prints nothing.

lassign $argv status search reset
set arguments [lrange $argv 3 end]

set file -
if {[string match *search_tb* $arguments]} {
    set file $search
} elseif {[string match *reset_tb* $arguments]} {
    set file $reset
}
if {$file ne "-"} {
    set channel [open $file r]
    puts -nonewline [read $channel]
    close $channel
}
exit $status
