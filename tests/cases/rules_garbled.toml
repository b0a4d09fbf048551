# rule table with a broken line

[[rule]]
name = "HW.TAP"
measure = "largest distance from a junction to a tie contact"
limit = 2.0 um
unit = "um"
sense = "max"
source = "talk, layout-level summary"
