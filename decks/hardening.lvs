# hiward hardening deck

require 'json'

# -rd variables
def required(given, name)
  value = given[name].to_s.strip
  value.empty? && raise("harden-deck: error: variable #{name} is not set (-rd #{name}=...)")
  value
end

def number(given, name)
  text = required(given, name)
  Float(text)
rescue ArgumentError
  raise "harden-deck: error: variable #{name} = '#{text}' is not a number"
end

given = { "input" => $input, "report" => $report, "table" => $table, "markers" => $markers,
          "netlist" => $netlist, "tap_limit" => $tap_limit, "cnt_limit" => $cnt_limit,
          "rail_limit" => $rail_limit, "ring_contacts" => $ring_contacts }

input = required(given, "input")
reports = { "report" => required(given, "report"), "table" => required(given, "table"),
            "markers" => required(given, "markers"), "netlist" => required(given, "netlist") }
limits = { "HW.TAP" => number(given, "tap_limit"), "HW.CNT" => number(given, "cnt_limit"),
           "HW.RAIL" => number(given, "rail_limit"), "HW.RING" => number(given, "ring_contacts") }

# read the layout and pick the cells
File.file?(input) || raise("harden-deck: error: #{input}: no such file")
layout = RBA::Layout.new
begin
  layout.read(input)
rescue => error
  raise "harden-deck: error: #{input}: cannot be read as a layout (#{error.message.lines.first.to_s.strip})"
end
names = $top.to_s.split(",").map(&:strip).reject(&:empty?)
names = layout.top_cells.map(&:name).sort if names.empty?
names.empty? && raise("harden-deck: error: #{input}: holds no cell")
names.each do |name|
  layout.cell(name) || raise("harden-deck: error: #{input}: has no cell named #{name}")
end
dbu = layout.dbu
puts "harden-deck: #{names.size} cell(s) from #{input}"

# Give every cell a substrate box of its own on a free layer, so the substrate of one
# cell never joins another's through the wrapper.
scratch = (1000..1100).map { |n| RBA::LayerInfo.new(n, 0) }.find { |info| layout.find_layer(info).nil? }
substrate_index = layout.insert_layer(scratch)
names.each do |name|
  cell = layout.cell(name)
  cell.flatten(true)
  cell.shapes(substrate_index).insert(cell.bbox.enlarged((1.0 / dbu).round, (1.0 / dbu).round))
end

# place every cell apart from the others
placements = {}
if names.size == 1
  top = layout.cell(names[0])
  placements[names[0]] = RBA::Trans.new
else
  top = layout.create_cell("HIWARD_HARDEN_WRAP")
  x = 0
  names.each do |name|
    box = layout.cell(name).bbox
    trans = RBA::Trans.new(x - box.left, -box.bottom)
    top.insert(RBA::CellInstArray.new(layout.cell(name).cell_index, trans))
    placements[name] = trans
    x += box.width + (20.0 / dbu).round
  end
end
source(layout, top)
deep

# SG13G2 layers
activ = polygons(1, 0)
gatpoly = polygons(5, 0)
cont = polygons(6, 0)
metal1 = polygons(8, 0)
metal1_text = labels(8, 25)
via1 = polygons(19, 0)
metal2 = polygons(10, 0)
metal2_text = labels(10, 25)
psd = polygons(14, 0)
nsd_block = polygons(7, 21)
nwell = polygons(31, 0)
thickgateox = polygons(44, 0)
boundary = polygons(189, 4)

# diffusions, gates and ties
nactiv = activ - psd - nsd_block
pactiv = activ & psd
tgate = gatpoly & activ
ngate = (nactiv & tgate) - nwell
pgate = pactiv & tgate & nwell
ndiff = (nactiv - nwell).interacting(ngate) - ngate
pdiff = (pactiv & nwell).interacting(pgate) - pgate
ptap = pactiv - nwell - gatpoly
ntap = (nactiv & nwell) - gatpoly
substrate = polygons(scratch.layer, scratch.datatype) - nwell

# devices and nets
{ "sg13_lv_nmos" => [ngate - thickgateox, ndiff, substrate], "sg13_hv_nmos" => [ngate & thickgateox, ndiff, substrate],
  "sg13_lv_pmos" => [pgate - thickgateox, pdiff, nwell], "sg13_hv_pmos" => [pgate & thickgateox, pdiff, nwell] }
  .each do |model, (gate, diffusion, well)|
  extract_devices(mos4(model), { "SD" => diffusion, "G" => gate, "P" => gatpoly, "W" => well,
                                 "tS" => diffusion, "tD" => diffusion, "tG" => gatpoly, "tW" => well })
end
connect(gatpoly, cont)
connect(ndiff, cont)
connect(pdiff, cont)
connect(ptap, cont)
connect(ntap, cont)
connect(cont, metal1)
connect(metal1, metal1_text)
connect(metal1, via1)
connect(via1, metal2)
connect(metal2, metal2_text)
connect(nwell, ntap)
connect(substrate, ptap)
extracted = netlist
puts "harden-deck: extracted #{extracted.each_circuit.sum { |c| c.each_device.to_a.size }} MOS"

# flat layers in each cell's own coordinates
def flat(layer)
  region = layer.data.dup
  region.flatten
  region.merged
end

def boxes_of(region)
  region.each.map { |p| p.bbox }
end

def um(value, dbu)
  (value * dbu).round(4)
end

# distance from a point to a box, in dbu
def box_distance(x, y, box)
  dx = [box.left - x, 0, x - box.right].max
  dy = [box.bottom - y, 0, y - box.top].max
  Math.hypot(dx, dy)
end

def boxes_apart(a, b)
  dx = [b.left - a.right, 0, a.left - b.right].max
  dy = [b.bottom - a.top, 0, a.bottom - b.top].max
  Math.hypot(dx, dy)
end

def farthest_from(area, box)
  [[area.left, area.bottom], [area.left, area.top], [area.right, area.bottom], [area.right, area.top]]
    .map { |x, y| box_distance(x, y, box) }.max
end

def nearest(x, y, contacts)
  contacts.map { |c| [box_distance(x, y, c), c] }.min_by(&:first)
end

# Largest distance from any point of the areas to the nearest contact. The distance is
# 1-Lipschitz, so a box whose centre value plus half its diagonal stays under the best
# value found can be dropped; contacts that cannot be nearest anywhere in a box are too.
def worst_point(areas, contacts, tolerance)
  best = [-1.0, nil, nil]
  queue = areas.map { |a| [a, contacts] }
  until queue.empty?
    area, candidates = queue.pop
    x = (area.left + area.right) / 2.0
    y = (area.bottom + area.top) / 2.0
    [[x, y], [area.left, area.bottom], [area.left, area.top], [area.right, area.bottom], [area.right, area.top]].each do |px, py|
      distance, contact = nearest(px, py, candidates)
      best = [distance, [px, py], contact] if distance > best[0]
    end
    next if area.width <= 1 && area.height <= 1
    centre = nearest(x, y, candidates)[0]
    next if centre + Math.hypot(area.width, area.height) / 2.0 <= best[0] + tolerance
    bound = candidates.map { |c| farthest_from(area, c) }.min
    kept = candidates.select { |c| boxes_apart(area, c) <= bound }
    if area.width >= area.height
      middle = (area.left + area.right) / 2
      halves = [RBA::Box.new(area.left, area.bottom, middle, area.top), RBA::Box.new(middle, area.bottom, area.right, area.top)]
    else
      middle = (area.bottom + area.top) / 2
      halves = [RBA::Box.new(area.left, area.bottom, area.right, middle), RBA::Box.new(area.left, middle, area.right, area.top)]
    end
    halves.each { |h| queue.push([h, kept]) }
  end
  best
end

# vertical extent through y of the region in a thin column at x
def extent_at(region, x, y)
  column = region & RBA::Region.new(RBA::Box.new(x - 1, y - 10**7, x + 1, y + 10**7))
  column.merged.each do |p|
    b = p.bbox
    return b.height if b.bottom <= y && y <= b.top
  end
  0
end

# smallest rail height over the span, between breakpoints of the rail outline
def rail_height(rail, x0, x1, y)
  clipped = rail & RBA::Region.new(RBA::Box.new(x0, y - 10**7, x1, y + 10**7))
  xs = [x0, x1]
  clipped.each { |p| p.each_point_hull { |pt| xs << pt.x if pt.x > x0 && pt.x < x1 } }
  xs = xs.uniq.sort
  xs.each_cons(2).map { |a, b| extent_at(rail, (a + b) / 2, y) }.min || 0
end

# Supply rails: labelled Metal1 that carries tie contacts and crosses the cell from side
# to side. A band is a y range over which the polygon spans the whole frame; contacts
# that reach a rail only through the well, such as those of a floating ring, are not tied.
def rails_of(metal1, labels, contacts, frame)
  slab = RBA::Box.new(frame.left, frame.bottom - 10**7, frame.right, frame.top + 10**7)
  rails = []
  metal1.interacting(contacts).interacting(labels).each do |polygon|
    region = RBA::Region.new(polygon)
    core = (region & RBA::Region.new(slab)).sized(-(frame.width / 2 - 1), 0, 2)
    core.each do |sliver|
      band = sliver.bbox
      carried = contacts.overlapping(region).each.count { |c| c.bbox.center.y.between?(band.bottom, band.top) }
      rails << { "region" => region, "y0" => band.bottom, "y1" => band.top } if carried > 0
    end
  end
  rails
end

def tied(contacts, rails)
  return [] if rails.empty?
  supply = rails.map { |r| r["region"] }.reduce(:+)
  boxes_of(contacts.overlapping(supply))
end

layers = {
  "ngate" => flat(ngate), "pgate" => flat(pgate), "ndiff" => flat(ndiff), "pdiff" => flat(pdiff),
  "ptap" => flat(ptap), "ntap" => flat(ntap), "cont" => flat(cont), "metal1" => flat(metal1),
  "nwell" => flat(nwell), "tgate" => flat(tgate), "boundary" => flat(boundary)
}
labelled = metal1_text.data.dup
labelled.flatten
tolerance = 0.001 / dbu / 2

rows = []
findings = []
cells = []
names.each do |name|
  trans = placements[name]
  box = layout.cell(name).bbox.transformed(trans)
  back = trans.inverted
  local = {}
  layers.each { |key, region| local[key] = (region & RBA::Region.new(box)).transformed(back).merged }
  labels = labelled.interacting(RBA::Region.new(box)).transformed(back)
  contacts = local["cont"]
  gates = local["ngate"] + local["pgate"]
  frame = local["boundary"].is_empty? ? local["metal1"].bbox : local["boundary"].bbox

  # every gate must be a MOS the deck measures
  unclaimed = local["tgate"] - gates
  unless unclaimed.is_empty?
    first = unclaimed.bbox.center
    raise "harden-deck: error: #{input}: #{name} has #{unclaimed.count} gate(s) of GatPoly over Activ that are " \
          "no NMOS or PMOS by NWell and pSD, the first near (#{um(first.x, dbu)}, #{um(first.y, dbu)})"
  end

  # rails and tied contacts of the substrate, and of each NWell island when asked
  supply = lambda do |found|
    rails = rails_of(local["metal1"], labels, found, frame)
    [rails, tied(found, rails)]
  end
  substrate = supply.call(contacts.overlapping(local["ptap"]))
  wells = {}
  circuit = extracted.circuit_by_name(name)
  devices = circuit ? circuit.each_device.to_a : []
  cell_rows = []
  measured = []

  devices.each do |device|
    kind = device.device_class.name.end_with?("pmos") ? "pmos" : "nmos"
    position = device.trans.disp
    point = RBA::Point.new((position.x / dbu).round, (position.y / dbu).round)
    gate = local[kind == "nmos" ? "ngate" : "pgate"].each.min_by { |p| p.inside?(point) ? 0 : p.bbox.center.distance(point) + 1 }
    gate_region = RBA::Region.new(gate)
    diffusions = local[kind == "nmos" ? "ndiff" : "pdiff"].interacting(gate_region).each.to_a
    row = { "cell" => name, "device" => "M#{device.expanded_name}", "model" => device.device_class.name, "kind" => kind,
            "x" => um(point.x, dbu), "y" => um(point.y, dbu),
            "w" => device.parameter("W").round(4), "l" => device.parameter("L").round(4),
            "gate" => device.net_for_terminal(1)&.expanded_name, "source" => device.net_for_terminal(0)&.expanded_name,
            "drain" => device.net_for_terminal(2)&.expanded_name }
    device_region = gate_region + RBA::Region.new(diffusions)
    span = device_region.bbox

    # tie contacts of the device's own well, tied to a rail
    if kind == "nmos"
      rails, ties = substrate
    else
      well = local["nwell"].interacting(gate_region)
      rails, ties = (wells[well.to_s] ||= supply.call(contacts.overlapping(local["ntap"] & well)))
    end

    # HW.CNT: contacts on each source and drain
    nodes = diffusions.map do |d|
      count = contacts.overlapping(RBA::Region.new(d)).count
      touching = gates.interacting(RBA::Region.new(d)).count
      { "x0" => um(d.bbox.left, dbu), "x1" => um(d.bbox.right, dbu), "contacts" => count,
        "internal" => count == 0 && touching >= 2 }
    end
    contacted = nodes.reject { |n| n["internal"] }
    row["cnt"] = { "value" => contacted.empty? ? nil : contacted.map { |n| n["contacts"] }.min,
                   "internal" => nodes.count { |n| n["internal"] }, "nodes" => nodes }

    # HW.TAP: farthest point of source and drain from its nearest tie contact
    if ties.empty? || diffusions.empty?
      row["tap"] = { "value" => nil, "reason" => ties.empty? ? "no tie contact of its own well on a rail" : "no source or drain" }
    else
      areas = diffusions.flat_map { |d| RBA::Region.new(d).decompose_trapezoids_to_region.each.map(&:bbox) }
      bound = ties.map { |c| farthest_from(span, c) }.min
      near = ties.select { |c| boxes_apart(span, c) <= bound }
      distance, far, contact = worst_point(areas, near, tolerance)
      row["tap"] = { "value" => um(distance, dbu), "point" => [um(far[0], dbu), um(far[1], dbu)],
                     "contact" => [um(contact.center.x, dbu), um(contact.center.y, dbu)] }
    end

    # HW.RAIL: the nearest rail of its own well, measured over the device's span
    if rails.empty?
      row["rail"] = { "value" => nil, "reason" => "no rail over a tie contact of its own well" }
    else
      middle = (span.bottom + span.top) / 2.0
      rail = rails.min_by { |r| [((r["y0"] + r["y1"]) / 2.0 - middle).abs, r["y0"]] }
      centre = (rail["y0"] + rail["y1"]) / 2
      height = rail_height(rail["region"], span.left, span.right, centre)
      row["rail"] = { "value" => um(height, dbu), "y" => um(centre, dbu),
                      "x0" => um(span.left, dbu), "x1" => um(span.right, dbu) }
    end

    # HW.RING: tie polygons of the right type with the device in one of their holes
    ring_layer = local[kind == "nmos" ? "ptap" : "ntap"]
    around = ring_layer.each.select do |ring|
      ring.holes > 0 && ring.bbox.contains?(span.p1) && ring.bbox.contains?(span.p2) && (0...ring.holes).any? do |h|
        hole = RBA::Region.new(RBA::Polygon.new(ring.each_point_hole(h).to_a))
        (device_region - hole).is_empty?
      end
    end

    # Of nested rings, take the one with the most tied contacts, then the innermost, so that
    # an untied ring inside or outside a tied one does not hide it.
    held, _, enclosing = around.map { |ring| [ties.count { |t| ring.touches?(t) }, -ring.bbox.area, ring] }
                               .max_by { |count, area, _| [count, area] }
    row["ring"] = if enclosing
                    { "closed" => true, "contacts" => held, "rings" => around.size,
                      "box" => [um(enclosing.bbox.left, dbu), um(enclosing.bbox.bottom, dbu),
                                um(enclosing.bbox.right, dbu), um(enclosing.bbox.top, dbu)] }
                  else
                    { "closed" => false, "contacts" => 0, "rings" => 0 }
                  end
    row["markers"] = { "device" => [span.left, span.bottom, span.right, span.top].map { |v| um(v, dbu) } }
    cell_rows << row
    measured << gate
  end

  # every gate must have come out as a MOS
  missed = gates.each.reject { |g| measured.include?(g) }
  unless missed.empty?
    first = missed.map(&:bbox).min_by { |b| [b.left, b.bottom] }.center
    raise "harden-deck: error: #{input}: #{name}: no MOS was extracted for #{missed.size} of its #{gates.count} " \
          "gate(s), the first near (#{um(first.x, dbu)}, #{um(first.y, dbu)}); a gate needs a source and a drain"
  end
  cell_rows.sort_by! { |r| [r["kind"] == "nmos" ? 0 : 1, r["x"], r["y"]] }
  cells << { "name" => name, "devices" => cell_rows.size }
  rows.concat(cell_rows)
end

# findings against the limits
rows.each do |row|
  tap = row["tap"]["value"]
  if tap.nil? || tap > limits["HW.TAP"]
    findings << { "rule" => "HW.TAP", "cell" => row["cell"], "device" => row["device"],
                  "value" => tap, "limit" => limits["HW.TAP"], "why" => row["tap"]["reason"] }
  end
  count = row["cnt"]["value"]
  if !count.nil? && count < limits["HW.CNT"]
    findings << { "rule" => "HW.CNT", "cell" => row["cell"], "device" => row["device"],
                  "value" => count, "limit" => limits["HW.CNT"].to_i }
  end
  rail = row["rail"]["value"]
  if rail.nil? || rail < limits["HW.RAIL"]
    findings << { "rule" => "HW.RAIL", "cell" => row["cell"], "device" => row["device"],
                  "value" => rail, "limit" => limits["HW.RAIL"], "why" => row["rail"]["reason"] }
  end
  ring = row["ring"]
  if !ring["closed"] || ring["contacts"] < limits["HW.RING"]
    findings << { "rule" => "HW.RING", "cell" => row["cell"], "device" => row["device"],
                  "value" => ring["closed"] ? ring["contacts"] : "open", "limit" => limits["HW.RING"].to_i }
  end
end
puts "harden-deck: measured #{rows.size} MOS, #{findings.size} finding(s)"

# marker database
database = RBA::ReportDatabase.new("hiward hardening")
database.original_file = input
database.top_cell_name = names.size == 1 ? names[0] : ""
categories = {}
limits.each_key { |rule| categories[rule] = database.create_category(rule) }
marker_cells = {}
by_device = rows.map { |r| [[r["cell"], r["device"]], r] }.to_h
findings.each do |finding|
  row = by_device[[finding["cell"], finding["device"]]]
  cell = (marker_cells[finding["cell"]] ||= database.create_cell(finding["cell"]))
  item = database.create_item(cell.rdb_id, categories[finding["rule"]].rdb_id)
  item.add_value("#{finding["device"]} #{row["model"]}: #{finding["value"].nil? ? finding["why"] : finding["value"]} against limit #{finding["limit"]}")
  if finding["rule"] == "HW.TAP" && row["tap"]["point"]
    from = RBA::DPoint.new(*row["tap"]["point"])
    to = RBA::DPoint.new(*row["tap"]["contact"])
    item.add_value(RBA::DEdge.new(from, to))
  end
  item.add_value(RBA::DBox.new(*row["markers"]["device"]))
end
database.save(reports["markers"])

# table and report
File.write(reports["report"], JSON.pretty_generate({ "input" => input, "cells" => cells, "limits" => limits,
                                                     "devices" => rows, "findings" => findings }) + "\n")
File.open(reports["table"], "w") do |file|
  file.puts "cell,device,model,x,y,w,l,gate,source,drain,HW.TAP,HW.CNT,internal_nodes,HW.RAIL,HW.RING,ring_contacts"
  rows.each do |r|
    file.puts [r["cell"], r["device"], r["model"], r["x"], r["y"], r["w"], r["l"], r["gate"], r["source"], r["drain"],
               r["tap"]["value"], r["cnt"]["value"], r["cnt"]["internal"], r["rail"]["value"],
               r["ring"]["closed"] ? "closed" : "open", r["ring"]["contacts"]].join(",")
  end
end

# extracted netlist, with a pin on every labelled net
extracted.each_circuit do |circuit|
  circuit.each_net do |net|
    next if net.name.to_s.empty? || net.pin_count > 0
    pin = circuit.create_pin(net.name)
    circuit.connect_pin(pin, net)
  end
end
wrap = extracted.circuit_by_name("HIWARD_HARDEN_WRAP")
extracted.remove(wrap) if wrap
extracted.write(reports["netlist"], RBA::NetlistSpiceWriter.new, "hiward hardening deck, extracted from #{File.basename(input)}")
puts "harden-deck: wrote #{reports["report"]}, #{reports["table"]}, #{reports["markers"]} and #{reports["netlist"]}"
