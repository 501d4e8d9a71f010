# Driver case that runs beside the file first

package require tcltest
namespace import ::tcltest::*
tcltest::configure -verbose {pass error skip}

# Note the run folder and wait for the other file to start
set channel [open folder.txt w]
puts $channel [pwd]
close $channel
set other [file join .. first folder.txt]
set polls 0
while {![file exists $other] && $polls < 300} {
    after 100
    incr polls
}

test case-second-beside-first {the other file runs at the same time} -body {
    file exists $other
} -result 1

tcltest::cleanupTests
exit 0
