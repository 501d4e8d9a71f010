# Stand-in post script for the bench-time tests that prints no figure
puts "post: nothing to report"
