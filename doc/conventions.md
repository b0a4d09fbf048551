# Cell conventions

Every hiward cell is double height and covers two rows of the kit's CoreSite. The lower row is placed in R0 and the upper row in MX, so VSS runs along the top and bottom edges and VDD along the middle. The rails, ties, wells and implants at the cell's side edges match the kit's sg13g2_stdcell cells, so a hiward cell abuts a kit cell or another hiward cell in every flip. All values on this page are in um, with y measured from the cell origin on the centre line of the lower VSS rail.

The values that the layout generator uses are held in hiward/conventions.py, and tests/test_layout.py holds the generator to this page. If you change a value, change it in both places.

## Site

| Property | Value | Name in hiward/conventions.py |
|---|---|---|
| Site name | hiward_dh | SITE_NAME |
| Site width | 0.48 | SITE_WIDTH |
| Kit row height | 3.78 | ROW_HEIGHT |
| Site and cell height | 7.56 | CELL_HEIGHT |

The site is defined in the library's LEF. Every macro names it in its SITE line and has SYMMETRY X Y, and every cell width is a whole number of sites. The rows are created with `initialize_floorplan -site CoreSite -additional_sites hiward_dh`. OpenROAD then starts a double-height row on each CoreSite row that has VSS at its bottom, so a hiward cell always has VSS outside and VDD in the middle. Note that the placer checks no supply pin. A macro that names CoreSite, or has its rails swapped, is placed and routed without a warning and is caught only by LVS of the routed block.

## Rails

The rails are drawn on Metal1 and reach 0.22 um past the cell's top and bottom edges, as the kit's do. Away from the side edges they widen inwards to 0.60 um, which is the width that HW.RAIL in rules/hardening.toml asks for. Within 0.18 um of each side edge they keep the kit's 0.44 um.

| Rail | Net | Within 0.18 um of a side edge | Elsewhere |
|---|---|---|---|
| Lower | VSS | -0.22 to 0.22 | -0.22 to 0.38 |
| Middle | VDD | 3.56 to 4.00 | 3.48 to 4.08 |
| Upper | VSS | 7.34 to 7.78 | 7.18 to 7.78 |

The narrow ends are needed because 13 kit cells (sg13g2_decap_4, sg13g2_decap_8, sg13g2_tiehi, sg13g2_buf_2 and sg13g2_and2_1 among them) have a rail strap 0.11 to 0.15 um from their side edge. A wide rail beside such a strap leaves a Metal1 notch narrower than M1.b (0.18 um). The narrow part is RAILS_SIDE, the wide part is RAILS_WIDE, and the margin is RAIL_SIDE_MARGIN.

The two VSS rails are separate pieces of the VSS pin, and the row joins them.

## Ties, wells and implants

Each cell is tapped by its own tie strips under the rails. The strips run the full width of the cell.

| Strip | Net | Well | Activ | pSD |
|---|---|---|---|---|
| Lower substrate tie | VSS | substrate | -0.15 to 0.15 | -0.18 to 0.18 |
| NWell tie | VDD | NWell | 3.63 to 3.93 | none |
| Upper substrate tie | VSS | substrate | 7.41 to 7.71 | 7.38 to 7.74 |

The contacts on every strip are centred on the strip and at x = 0.24 + 0.48 k (TIE_CONTACT_OFFSET and TIE_CONTACT_PITCH). They therefore coincide with the contacts of a flipped or shifted neighbour, and Cnt.b and the CntB spacing rules hold across every junction.

At the side edges the wells and implants are those of the kit's cells.

| Layer at the side edges | Lower row | Middle | Upper row | Past the side edge |
|---|---|---|---|---|
| NWell | from 1.75 | continuous | up to 5.81 | 0.24 |
| pSD for PMOS | 1.76 to 3.60 | none over the NWell tie | 3.96 to 5.80 | 0.07 |
| pSD of the substrate ties | -0.18 to 0.18 | none | 7.38 to 7.74 | 0.07 |

The names are NWELL_BOTTOM, NWELL_TOP and NWELL_SIDE_OVERHANG for the NWell, PSD_EDGE and PSD_EDGE_OVERHANG for the PMOS implant, and TIE_PSD and TIE_PSD_OVERHANG for the tie implant. Inside a cell the NWell is cut into one island for each redundant copy, as HW.NWELL requires, and only the band at the side edges is continuous.

## Half rows and crossings

A cell uses both half rows. The stick diagram names the half of each strip, and the upper half is drawn as the lower one mirrored about the middle rail, so its NMOS lie by the upper VSS rail and its PMOS by the middle VDD rail. Each half has its own P+ and N+ rings. Both N+ rings close on the NWell tie strip under the middle rail.

A signal passes from one half to the other in GatPoly under the middle rail. The stick diagram names each crossing by its net and column, and names the gaps of the NWell tie strip. The crossing runs from a pad at y = 1.80 (CROSSING_PAD_Y) to its mirror at y = 5.76, and each pad carries a contact and Metal1, where the signal enters its half on Metal1. The generator refuses a crossing that comes within Gat.d of any Activ or within Gat.b of another gate, one that lies outside a gap of the tie strip, and a tie contact that the stick diagram lists inside a gap. A gap that reaches into an N+ ring's span opens that ring, and the generator then reports HW.RING as missed by construction, together with any HW.TAP that the lost contacts cause. In practice a crossing fits only between a side edge and the N+ ring column, with its pad at x = 0.24 and the gap from the edge to x = 0.375.

Signal Metal1 keeps M1.b from the wide part of every rail, and Metal2 stays in its bands, because the power grid draws its own Metal1 along every rail and drops via stacks onto them. The crossing therefore lies below all the metal of the grid.

## Slices and copies

A cell with redundant copies is built from slices. A slice is a vertical section of the cell over both half rows, with its own strips, its own P+ and N+ rings in each half, its own NWell island and its own crossings. Its rings are drawn as a cell's would be, with the slice edges in place of the cell edges, and its crossings keep to its own edge zones. A copy is one slice placed several times, each time with a suffix. Every net of the slice takes the suffix (ma becomes ma0, ma1 and ma2), except VDD, VSS and the nets that the slice lists as shared, such as D and CLK. A slice placed once without a suffix, such as the voter, keeps its net names.

Between two slices the generator cuts the NWell band and the NWell tie strip, and the Metal1 rails and the substrate tie strips run on. The gap holds the following.

| Layer | At a slice edge inside the cell | Set by |
|---|---|---|
| NWell | island edge 0.265 inside the slice edge (NWELL_SLICE_INSET in hiward/layout.py) | NW.e from the N+ ring column at 0.505 |
| NWell tie strip | ends 0.505 inside the slice edge, flush with the N+ ring column | NW.e; N+ Activ outside NWell would be a diode to the substrate |
| pSD for PMOS | one piece across the gap, from 0.475 inside one slice to 0.475 inside the next | pSD.b between the two slices' edge pieces |
| Rings | as at a cell edge | the existing ring columns |

The kit's DRC confirms each row. NWell islands 0.615 apart give NW.b, a tie strip that runs on gives NW.d, NW.e and pSD.d, edge implants 0.16 apart give pSD.b, and an island edge 0.27 inside the slice edge gives NW.e. The least space between two slice edges is therefore 0.09, set by NW.b (0.62 less twice 0.265), and the generator works it out from the rules it keeps rather than from a fixed number. The least pitch of copies is the slice width plus that space, or the pitch at which the junctions of neighbouring copies keep HW.SEP, whichever is larger, rounded up to whole tie-contact pitches (0.48). Copies must be placed a whole number of tie-contact pitches apart, so that each copy sees the same tie contacts.

The slices must cover the cell from one side edge to the other. The generator refuses a slice placed over another, NWell islands closer than NW.b, and junctions of different copies closer than HW.SEP in rules/hardening.toml. A junction is the source or drain of any net other than VDD and VSS. The routes from the copies' outputs to the voter must match in length. A route is the Metal1 and Metal2 of the copy's output net that lie outside the copy's slice, and its length is the sum of the long sides of its boxes. Routes may differ by at most 0.20 um (ROUTE_MATCH_TOLERANCE), which is about 0.02 fF at the kit's 0.1 fF per um of Metal1 or Metal2. This moves a copy's clock-to-Q by some 0.03%, against 1.4% per fF. The generator prints the least junction distance between copies as HW.SEP, the least NWell space between slices as NW.b, each copied slice's pitch with its least pitch, and the copies' route lengths.

## Taps

Every cell is tapped by itself. Each NMOS is placed inside a closed P+ substrate-tie ring and each PMOS inside a closed N+ NWell-tie ring, and each ring holds at least two contacts. HW.TAP bounds the distance from every source and drain to the nearest tie contact of its own well, well inside the kit's latch-up rules LU.a and LU.b. No tap cells are therefore needed for latch-up. hiward_tap_1 is placed only to widen a guard band between blocks and to tap kit cells that sit beside hiward cells.

## Pins

Signal pins are drawn on Metal1. Every signal pin contains at least one point at x = 0.48 k and y = 0.42 j from the cell origin (PIN_PITCH_X and PIN_PITCH_Y), as 281 of the kit's 283 signal pins do. The grid follows the tech LEF, which gives Metal2 and Metal4 a pitch of 0.48 um and Metal1 and Metal3 a pitch of 0.42 um, so the router reaches each pin on a track. The supply pins are the rails.

## Metal2

Metal2 inside a cell must stay within the two bands below (METAL2_BANDS). The power grid drops Metal1-to-TopMetal1 via stacks with Metal2 pads onto the rails, and Metal2 in a rail band would short to them or break their spacing.

| Band | Bottom | Top |
|---|---|---|
| Lower row | 0.59 | 3.27 |
| Upper row | 4.29 | 6.97 |

All drawn coordinates are snapped to the 0.005 um manufacturing grid (GRID).
