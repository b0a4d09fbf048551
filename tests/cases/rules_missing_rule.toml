# rule table without HW.STACK

[[rule]]
name = "HW.TAP"
measure = "largest distance from any point of the device's source or drain to the nearest contact on a tie of its own well"
limit = 2.0
unit = "um"
sense = "max"
source = "Development of a Hardened 150nm Standard Cell Library (SERESSA 2015 talk), Hardening Techniques, Layout Level, summary of layout level techniques (N-well and bulk contacts close to the P-N junction); SG13G2 layout rules LU.a and LU.b (20 um) as the latch-up floor"

[[rule]]
name = "HW.CNT"
measure = "contacts on each contacted source or drain; an uncontacted shared diffusion inside a stack is reported with zero contacts and no finding"
limit = 2
unit = "contacts"
sense = "min"
source = "Development of a Hardened 150nm Standard Cell Library (SERESSA 2015 talk), Hardening Techniques, Layout Level, summary of layout level techniques (large number of contacts)"

[[rule]]
name = "HW.RAIL"
measure = "width of the Metal1 rail of the supply that the device reaches, over the device's span"
limit = 0.60
unit = "um"
sense = "min"
source = "Development of a Hardened 150nm Standard Cell Library (SERESSA 2015 talk), Hardening Techniques, Layout Level, summary of layout level techniques (large supply metal lines), against the kit's 0.44 um rails"

[[rule]]
name = "HW.RING"
measure = "NMOS inside a closed P+ substrate-tie ring and PMOS inside a closed N+ NWell-tie ring, each ring holding at least the limit's count of contacts"
limit = 2
unit = "contacts"
sense = "closed"
source = "Development of a Hardened 150nm Standard Cell Library (SERESSA 2015 talk), Hardening Techniques, Layout Level, Guard Rings (p+ channel stop in the field-oxide isolation)"

[[rule]]
name = "HW.BAND"
measure = "devices of different redundant copies inside different guard rings"
sense = "never shared"
source = "Development of a Hardened 150nm Standard Cell Library (SERESSA 2015 talk), Hardening Techniques, Layout Level, summary of layout level techniques (guard bands with additional bulk contacts between adjacent devices)"

[[rule]]
name = "HW.NWELL"
measure = "PMOS of different redundant copies in different NWell islands"
sense = "never shared"
source = "Development of a Hardened 150nm Standard Cell Library (SERESSA 2015 talk), Hardening Techniques, Layout Level, summary of layout level techniques (separate n-wells for each PMOS device, multi bit upset)"

[[rule]]
name = "HW.SEP"
measure = "distance between junctions of sensitive nodes of different copies; a sensitive node is any net of a copy whose disturbance can change that copy's stored value, which is every net on the copy's storage loops and the nets of the copy's own clock, reset and enable buffers"
limit = 2.5
unit = "um"
sense = "min"
source = "Development of a Hardened 150nm Standard Cell Library (SERESSA 2015 talk), Hardening Techniques, Circuit Level, temporal DICE flip-flop (layout constraints on distance between DICE nodes, charge sharing); the value is set by the hiward specification"
