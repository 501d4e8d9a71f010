# Stand-in post script for the bench-time tests
#
# Reads half.txt, which the stand-in deck writes in its run folder, from
# SIGNOFF_DIR, and prints it as the figure half.
set channel [open [file join $env(SIGNOFF_DIR) half.txt]]
set value [string trim [read $channel]]
close $channel
puts "half = $value"
