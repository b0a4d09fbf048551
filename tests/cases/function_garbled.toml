# Garbled Liberty functions and words of the failure each must give

[[case]]
text = ""
fails = "empty expression"

[[case]]
text = "   "
fails = "empty expression"

[[case]]
text = "(A&B"
fails = "'(A&B' has an unclosed parenthesis"

[[case]]
text = "(A&B)|(B&C|(C&A)"
fails = "has an unclosed parenthesis"

[[case]]
text = "A&B)"
fails = "cannot read 'A&B)' at ')'"

[[case]]
text = "()"
fails = "cannot read '()' at ')'"

[[case]]
text = "A&"
fails = "'A&' ends early"

[[case]]
text = "A|"
fails = "'A|' ends early"

[[case]]
text = "!"
fails = "'!' ends early"

[[case]]
text = "A&&B"
fails = "cannot read 'A&&B' at '&'"

[[case]]
text = "A^|B"
fails = "cannot read 'A^|B' at '|'"

[[case]]
text = "'A"
fails = "cannot read ''A' at '''"

[[case]]
text = "A $ B"
fails = "cannot read 'A $ B' at '$ B'"

[[case]]
text = "A.B"
fails = "cannot read 'A.B' at '.B'"
