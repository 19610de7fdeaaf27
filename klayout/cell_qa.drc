# Checks one drawn cell against the kit's template figures; run by atsyn qa under klayout -b
require "json"

def read_json(path, what)
  raise "no #{what} given" if path.nil? || path.empty?
  raise "no #{what} at #{path}" unless File.file?(path)
  JSON.parse(File.read(path))
rescue JSON::ParserError => error
  raise "#{what} #{path} is not JSON: #{error.message}"
end

def figure(data, path, what)
  value = path.split(".").inject(data) do |node, key|
    raise "#{what} has no #{path}" unless node.is_a?(Hash) && node.key?(key)
    node[key]
  end
  raise "#{what}: #{path} is #{value.inspect}, not a whole number of nanometres" unless value.is_a?(Integer)
  value
end

def rule_nm(rules, name)
  entry = rules[name]
  raise "the rule table has no #{name}" unless entry.is_a?(Hash) && entry["value"].is_a?(Numeric)
  raise "the rule table gives #{name} in #{entry["unit"]}, not um" unless entry["unit"] == "um"
  scaled = entry["value"] * 1000
  raise "#{name} = #{entry["value"]} um is not a whole number of nanometres" if (scaled - scaled.round).abs > 1e-6
  scaled.round
end

def half(length, what)
  raise "#{what} of #{length} nm has no centre on the 1 nm grid" if length.odd?
  length / 2
end

def microns(value)
  text = format("%.3f", value / 1000.0).sub(/0+\z/, "").sub(/\.\z/, "")
  text == "-0" ? "0" : text
end

def floor_to(value, step)
  value.div(step) * step
end

def ceil_to(value, step)
  -floor_to(-value, step)
end

# inputs
template = read_json($template, "row template")
measures = read_json($measures, "kit measures")
rule_table = read_json($rules, "rule table")
rules = rule_table.is_a?(Hash) ? rule_table["rules"] : nil
raise "the rule table #{$rules} holds no rules" unless rules.is_a?(Hash)
layer_pairs = read_json($layers, "layer table")
raise "no GDS given" if $gds.nil? || $gds.empty?
raise "no GDS at #{$gds}" unless File.file?($gds)
raise "no cell given" if $cell.nil? || $cell.empty?
raise "no report path given" if $report.nil? || $report.empty?
supplies = ($supplies || "").split(",")
raise "no supply names given" if supplies.empty?
File.delete($report) if File.exist?($report)

# template figures
cell_height = figure(template, "height", "row template")
site = figure(template, "site.width", "row template")
track_pitch = figure(template, "metal1.pitch", "row template")
track_offset = figure(template, "metal1.offset", "row template")
raise "the row template's site width #{site} and Metal1 pitch #{track_pitch} must be positive" if site <= 0 || track_pitch <= 0
measured_height = figure(measures, "prboundary.height", "kit measures")
if measured_height != cell_height
  raise "the row template's height #{cell_height} differs from the kit measures' prBoundary height #{measured_height}"
end
span = lambda do |key|
  %w[y_low y_high past_left past_right].map { |name| figure(measures, "#{key}.#{name}", "kit measures") }
end

# Via1 landing and its Metal2 pad
via = rule_nm(rules, "V1.a")
landing_long = via + 2 * rule_nm(rules, "V1.c1")
landing_short = via + 2 * rule_nm(rules, "V1.c")
pad_long = landing_long
pad_short = rule_nm(rules, "M2.a")
metal2_space = rule_nm(rules, "M2.b")
stripe_width, stripe_length = ($stripe || "").split(",").map { |value| Integer(value, exception: false) }
unless stripe_width.is_a?(Integer) && stripe_length.is_a?(Integer) && stripe_width > 0 && stripe_length > 0
  raise "no pin stripe size given as width,length in nm: #{$stripe.inspect}"
end
grid = rule_nm(rules, "grid")
raise "the rule table's grid must be positive" if grid <= 0
# turn: [landing width, landing height, pad width, pad height]
turns = {
  "flat" => [landing_long, landing_short, pad_long, pad_short],
  "upright" => [landing_short, landing_long, pad_short, pad_long],
}
turns.each_value { |sizes| sizes.each { |size| half(size, "the Via1 landing") } }

# layers
source($gds, $cell)
if (source.layout.dbu - 0.001).abs > 1e-12
  raise "#{$gds} has a database unit of #{source.layout.dbu} um; the figures need 0.001 um"
end
layer_pair = lambda do |name|
  pair = layer_pairs[name]
  raise "the layer table has no #{name}" unless pair.is_a?(Array) && pair.size == 2 && pair.all? { |item| item.is_a?(Integer) }
  pair
end
shapes = lambda { |name| input(*layer_pair.call(name)).data }
measured_layer = measures["prboundary"].is_a?(Hash) ? measures["prboundary"]["layer"] : nil
if measured_layer != layer_pair.call("prBoundary")
  raise "the kit measures give prBoundary as #{measured_layer.inspect}, the layer table as #{layer_pair.call("prBoundary")}"
end

checks = []
misses = []
landings = {}
miss = lambda { |rule, text, x, y| misses << { "rule" => rule, "text" => text, "x" => x.round, "y" => y.round } }

# prBoundary
boundary = shapes.call("prBoundary")
cell_width = nil
if boundary.is_empty?
  miss.call("prboundary", "no prBoundary shape", 0, 0)
else
  frame = boundary.bbox
  pieces = boundary.each.to_a
  if pieces.size != 1
    miss.call("prboundary", "#{pieces.size} prBoundary shapes, expected one box", frame.left, frame.bottom)
  elsif !pieces[0].is_box?
    miss.call("prboundary", "the prBoundary is not a box", frame.left, frame.bottom)
  end
  if frame.left != 0 || frame.bottom != 0
    miss.call("prboundary", "the prBoundary's lower left corner is off the origin", frame.left, frame.bottom)
  end
  if frame.height != cell_height
    miss.call("prboundary", "the cell is #{microns(frame.height)} um high, the template's #{microns(cell_height)}", frame.left, frame.top)
  end
  if frame.width % site != 0
    sites = (frame.width.to_f / site).round(3)
    miss.call("prboundary", "the cell is #{microns(frame.width)} um wide, #{sites} sites of #{microns(site)} um", frame.right, frame.bottom)
  end
  cell_width = frame.right if frame.right > 0
end
checks << "prboundary"

# Every later figure is placed from the origin and the boundary's right edge.
if cell_width
  # the band of a layer, around line y, that covers the cell from left to right on every line
  band = lambda do |region, y, left, right|
    levels = []
    region.each { |polygon| polygon.each_edge { |edge| levels << edge.y1 << edge.y2 } }
    bands = []
    levels.uniq.sort.each_cons(2) do |low, high|
      next unless (RBA::Region.new(RBA::Box.new(left, low, right, high)) - region).is_empty?
      if bands.last && bands.last[1] == low
        bands.last[1] = high
      else
        bands << [low, high]
      end
    end
    bands.find { |low, high| low <= y && y <= high }
  end
  reach_of = lambda do |region, low, high|
    whole = region.bbox
    (region & RBA::Region.new(RBA::Box.new(whole.left, low, whole.right, high))).bbox
  end
  passes = lambda do |rule, what, reach, past_left, past_right, y|
    if -reach.left != past_left
      miss.call(rule, "#{what} passes the left edge by #{microns(-reach.left)} um, the kit's by #{microns(past_left)}", reach.left, y)
    end
    if reach.right - cell_width != past_right
      miss.call(rule, "#{what} passes the right edge by #{microns(reach.right - cell_width)} um, the kit's by #{microns(past_right)}",
                reach.right, y)
    end
  end
  across = lambda do |region, y, past_left, past_right|
    band.call(region, y, [0, -past_left].max, [cell_width, cell_width + past_right].min)
  end

  # rails
  metal1 = shapes.call("Metal1").merged
  %w[bottom top].each do |side|
    rail_width, centre, past_left, past_right = %w[width y_centre past_left past_right].map do |name|
      figure(measures, "rails.#{side}.#{name}", "kit measures")
    end
    found = across.call(metal1, centre, past_left, past_right)
    if found.nil?
      miss.call("rails", "no Metal1 spans the cell at y = #{microns(centre)} um for the #{side} rail", 0, centre)
      next
    end
    low, high = found
    if high - low != rail_width || low + high != 2 * centre
      miss.call("rails", "the #{side} rail is #{microns(high - low)} um wide, centred on y = #{microns((low + high) / 2.0)} um; " \
                         "the kit's is #{microns(rail_width)} um, centred on y = #{microns(centre)} um", 0, centre)
    end
    passes.call("rails", "the #{side} rail", reach_of.call(metal1, low, high), past_left, past_right, centre)
  end
  checks << "rails"

  # ties
  activ = shapes.call("Activ").merged
  psd = shapes.call("pSD").merged
  tie_band = lambda do |rule, what, region, key|
    y_low, y_high, past_left, past_right = span.call(key)
    centre = (y_low + y_high).div(2)
    found = across.call(region, centre, past_left, past_right)
    if found.nil?
      miss.call(rule, "no #{what} spans the cell at y = #{microns(centre)} um", 0, centre)
      return
    end
    low, high = found
    if low != y_low || high != y_high
      miss.call(rule, "#{what} spans y = #{microns(low)} to #{microns(high)} um, the kit's #{microns(y_low)} to #{microns(y_high)}",
                0, centre)
    end
    passes.call(rule, what, reach_of.call(region, low, high), past_left, past_right, centre)
  end
  zone = lambda do |key|
    y_low, y_high, past_left, past_right = span.call(key)
    RBA::Box.new(-past_left, y_low, cell_width + past_right, y_high)
  end

  tie_band.call("substrate_tie", "the substrate tie Activ", activ, "substrate_tie.activ")
  tie_band.call("substrate_tie", "the pSD over the substrate tie", psd, "substrate_tie.psd")
  checks << "substrate_tie"

  tie_band.call("well_tie", "the well tie Activ", activ, "well_tie.activ")
  psd_over = measures["well_tie"].is_a?(Hash) ? measures["well_tie"]["psd_over"] : nil
  raise "kit measures: well_tie.psd_over is #{psd_over.inspect}, not true or false" unless [true, false].include?(psd_over)
  well_zone = zone.call("well_tie.activ")
  if psd_over && !(RBA::Region.new(well_zone) - psd).is_empty?
    miss.call("well_tie", "pSD leaves part of the well tie bare; the kit covers it", well_zone.center.x, well_zone.center.y)
  elsif !psd_over && !(psd & RBA::Region.new(well_zone)).is_empty?
    spot = (psd & RBA::Region.new(well_zone)).bbox.center
    miss.call("well_tie", "pSD reaches over the well tie; the kit keeps it off", spot.x, spot.y)
  end
  checks << "well_tie"

  # tie contacts
  contacts = shapes.call("Cont")
  size, x_offset, x_pitch, x_offset_right = %w[size x_offset x_pitch x_offset_right].map do |name|
    figure(measures, "tie_contacts.#{name}", "kit measures")
  end
  raise "kit measures: tie_contacts.x_pitch must be positive" if x_pitch <= 0
  contact_half = half(size, "the tie contact")
  [["substrate_tie.activ", "bottom_y_centre", "substrate tie"], ["well_tie.activ", "top_y_centre", "well tie"]].each do |key, row, what|
    tie = zone.call(key)
    y = figure(measures, "tie_contacts.#{row}", "kit measures")
    expected = []
    x = x_offset
    while x <= cell_width - x_offset_right
      expected << [x - contact_half, y - contact_half, x + contact_half, y + contact_half]
      x += x_pitch
    end
    # The kit's GDS draws some contacts twice, so the boxes are compared as a set.
    found = []
    contacts.each do |polygon|
      outline = polygon.bbox
      next unless tie.contains?(outline.p1) && tie.contains?(outline.p2)
      if polygon.is_box?
        found << [outline.left, outline.bottom, outline.right, outline.top]
      else
        miss.call("tie_contacts", "a contact in the #{what} is not a rectangle", outline.center.x, outline.center.y)
      end
    end
    found.uniq!
    (expected - found).each do |left, bottom, right, top|
      miss.call("tie_contacts", "no #{microns(size)} um contact in the #{what}", (left + right) / 2, (bottom + top) / 2)
    end
    (found - expected).each do |left, bottom, right, top|
      miss.call("tie_contacts", "a #{microns(right - left)} x #{microns(top - bottom)} um contact in the #{what} is off the kit's row",
                (left + right) / 2, (bottom + top) / 2)
    end
  end
  checks << "tie_contacts"

  # wells and implants
  # Inside the cell a well or implant follows its devices; only its reach past the
  # edges, its top and its cross-section beside each edge meet the neighbours.
  edge_figure = lambda do |rule, what, region, key|
    y_low, y_high, past_left, past_right = span.call(key)
    if region.is_empty?
      miss.call(rule, "no #{what}", 0, y_low)
      return
    end
    whole = region.bbox
    passes.call(rule, what, whole, past_left, past_right, (y_low + y_high).div(2))
    if whole.top != y_high
      miss.call(rule, "#{what} reaches up to y = #{microns(whole.top)} um, the kit's to #{microns(y_high)}", 0, whole.top)
    end
    [["left", -past_left, [0, 1 - past_left].max], ["right", [cell_width, cell_width + past_right - 1].min, cell_width + past_right]]
      .each do |side, from, to|
      column = RBA::Region.new(RBA::Box.new(from, [whole.bottom, y_low].min, to, [whole.top, y_high].max))
      wanted = RBA::Region.new(RBA::Box.new(from, y_low, to, y_high))
      found = region & column
      next if (found ^ wanted).is_empty?
      seen = found.is_empty? ? "nothing" : "x = #{microns(found.bbox.left)} to #{microns(found.bbox.right)}, " \
                                           "y = #{microns(found.bbox.bottom)} to #{microns(found.bbox.top)} um"
      miss.call(rule, "#{what} beside the #{side} edge covers #{seen}; the kit's covers x = #{microns(from)} to #{microns(to)}, " \
                      "y = #{microns(y_low)} to #{microns(y_high)} um", side == "left" ? from : to, y_low)
    end
  end

  edge_figure.call("nwell", "the NWell", shapes.call("NWell").merged, "nwell")
  checks << "nwell"

  substrate_psd = psd.interacting(RBA::Region.new(zone.call("substrate_tie.activ")))
  edge_figure.call("psd_p_devices", "the pSD over the P devices", psd - substrate_psd, "psd_p_devices")
  checks << "psd_p_devices"

  # pins and labels
  pin_polygons = shapes.call("Metal1.pin").merged.each.to_a
  carried = Array.new(pin_polygons.size) { [] }
  pins = {}
  labels(*layer_pair.call("Metal1.text")).data.each do |text|
    point = RBA::Point.new(text.x, text.y)
    under = pin_polygons.each_index.select { |index| pin_polygons[index].inside?(point) }
    if under.empty?
      miss.call("pin_label", "label #{text.string} is on no Metal1.pin shape", point.x, point.y)
      next
    end
    under.each { |index| carried[index] << text.string }
    pin = (pins[text.string] ||= { "point" => point, "polygons" => [] })
    pin["polygons"] |= under
  end
  pin_polygons.each_with_index do |polygon, index|
    names = carried[index].uniq
    spot = polygon.bbox.center
    if names.empty?
      miss.call("pin_label", "a Metal1.pin shape carries no Metal1.text label", spot.x, spot.y)
    elsif names.size > 1
      miss.call("pin_label", "one Metal1.pin shape carries the labels #{names.sort.join(", ")}", spot.x, spot.y)
    end
  end
  checks << "pin_label"

  # Metal2 pins: a signal's stripe, labelled on Metal2.text, which the block router reaches with a Via2
  stripe_polygons = shapes.call("Metal2.pin").merged.each.to_a
  stripe_names = Array.new(stripe_polygons.size) { [] }
  stripes = {}
  labels(*layer_pair.call("Metal2.text")).data.each do |text|
    point = RBA::Point.new(text.x, text.y)
    under = stripe_polygons.each_index.select { |index| stripe_polygons[index].inside?(point) }
    if under.empty?
      miss.call("pin_label", "label #{text.string} is on no Metal2.pin shape", point.x, point.y)
      next
    end
    under.each { |index| stripe_names[index] << text.string }
    (stripes[text.string] ||= []).concat(under).uniq!
  end
  stripe_polygons.each_with_index do |polygon, index|
    names = stripe_names[index].uniq
    spot = polygon.bbox.center
    if names.empty?
      miss.call("pin_label", "a Metal2.pin shape carries no Metal2.text label", spot.x, spot.y)
    elsif names.size > 1
      miss.call("pin_label", "one Metal2.pin shape carries the labels #{names.sort.join(", ")}", spot.x, spot.y)
    end
  end

  # pin access
  # A slanted Metal2 piece stands in by its bounding box, which is stricter than the kit's space check.
  # The Metal2 piece that holds a pin's own stripe is of the pin's net and blocks none of its landings.
  metal2_merged = shapes.call("Metal2").merged
  boxes_of = lambda do |region|
    boxes = []
    region.each do |polygon|
      polygon.decompose_trapezoids(RBA::Polygon::TD_htrapezoids).each { |piece| boxes << piece.bbox }
    end
    boxes
  end
  # Metal2 boxes that block a pin: all but the piece of its own stripe, once a pin
  other_metal2 = Hash.new do |memo, name|
    own = stripes[name] ? metal2_merged.interacting(RBA::Region.new(stripes[name].map { |index| stripe_polygons[index] })) : RBA::Region.new
    memo[name] = boxes_of.call(metal2_merged - own)
  end
  metal2_boxes = []
  pad_clear = lambda do |x, y, pad_x, pad_y|
    metal2_boxes.none? do |piece|
      dx = [piece.left - (x + pad_x), (x - pad_x) - piece.right, 0].max
      dy = [piece.bottom - (y + pad_y), (y - pad_y) - piece.top, 0].max
      dx * dx + dy * dy < metal2_space * metal2_space
    end
  end
  # grid x centres on line y where a landing of half sizes half_x, half_y lies wholly inside the pin
  spots = lambda do |pin, y, half_x, half_y|
    outline = pin.bbox
    slab = RBA::Region.new(RBA::Box.new(outline.left - 1, y - half_y, outline.right + 1, y + half_y))
    holes = (slab - pin).each.map { |hole| [hole.bbox.left - half_x, hole.bbox.right + half_x] }
    (ceil_to(outline.left + half_x, grid)..(outline.right - half_x)).step(grid).reject do |x|
      holes.any? { |low, high| low < x && x < high }
    end
  end
  rows = lambda do |outline, half_y|
    first = ceil_to(outline.bottom + half_y - track_offset, track_pitch) / track_pitch
    last = floor_to(outline.top - half_y - track_offset, track_pitch) / track_pitch
    (first..last).map { |track| track_offset + track * track_pitch }
  end

  landing_text = "#{microns(landing_long)} x #{microns(landing_short)} um"
  pins.keys.sort.each do |name|
    next if supplies.include?(name)
    pin = RBA::Region.new(pins[name]["polygons"].map { |index| pin_polygons[index] })
    outline = pin.bbox
    point = pins[name]["point"]
    metal2_boxes = other_metal2[name]
    on_rows = false
    landing = nil
    turns.each do |turn, (landing_x, landing_y, pad_x, pad_y)|
      rows.call(outline, landing_y / 2).each do |y|
        xs = spots.call(pin, y, landing_x / 2, landing_y / 2)
        on_rows ||= !xs.empty?
        x = xs.find { |candidate| pad_clear.call(candidate, y, pad_x / 2, pad_y / 2) }
        landing = { "x" => x, "y" => y, "turn" => turn } if x
        break if landing
      end
      break if landing
    end
    if landing
      landings[name] = landing
    elsif on_rows
      miss.call("pin_access", "pin #{name}: every Via1 landing on a Metal1 track row brings its #{microns(pad_long)} x " \
                              "#{microns(pad_short)} um Metal2 pad within M2.b #{microns(metal2_space)} um of Metal2", point.x, point.y)
    else
      inside = turns.values.any? do |landing_x, landing_y, _pad_x, _pad_y|
        (ceil_to(outline.bottom + landing_y / 2, grid)..(outline.top - landing_y / 2)).step(grid).any? do |y|
          !spots.call(pin, y, landing_x / 2, landing_y / 2).empty?
        end
      end
      if inside
        miss.call("pin_access", "pin #{name}: a #{landing_text} Via1 landing fits inside the pin only off the Metal1 track rows " \
                                "y = #{microns(track_offset)} + #{microns(track_pitch)} j um", point.x, point.y)
      else
        miss.call("pin_access", "pin #{name}: no #{landing_text} Via1 landing fits inside the pin in either turn", point.x, point.y)
      end
    end
  end
  checks << "pin_access"

  # pin stripes: a box of at least the stripe's width and length, with no other Metal2 within M2.b, over a
  # Metal1 pin of the same name
  stripes.keys.sort.each do |name|
    region = RBA::Region.new(stripes[name].map { |index| stripe_polygons[index] }).merged
    box = region.bbox
    spot = box.center
    if supplies.include?(name)
      miss.call("pin_stripe", "supply #{name} has a Metal2 stripe; supplies are pinned on their rails", spot.x, spot.y)
      next
    end
    unless pins[name]
      miss.call("pin_stripe", "the stripe of #{name} has no Metal1 pin of that name", spot.x, spot.y)
    end
    if region.count != 1 || !region.each.first.is_box?
      miss.call("pin_stripe", "the stripe of #{name} is not one box", spot.x, spot.y)
      next
    end
    if box.width < stripe_width || box.height < stripe_length
      miss.call("pin_stripe", "the stripe of #{name} is #{microns(box.width)} x #{microns(box.height)} um, under " \
                              "#{microns(stripe_width)} x #{microns(stripe_length)} um", spot.x, spot.y)
    end
    near = other_metal2[name].find do |piece|
      dx = [piece.left - box.right, box.left - piece.right, 0].max
      dy = [piece.bottom - box.top, box.bottom - piece.top, 0].max
      dx * dx + dy * dy < metal2_space * metal2_space
    end
    if near
      miss.call("pin_stripe", "the stripe of #{name} has other Metal2 within M2.b #{microns(metal2_space)} um",
                near.center.x, near.center.y)
    end
  end
  checks << "pin_stripe"

  # The block's power grid puts Via1 arrays on the rails, whose Metal2 reaches a Via1 pad's end into the cell;
  # the cell's Metal2 keeps M2.b from it.
  rail_keep = via / 2 + rule_nm(rules, "M2.c1") + metal2_space
  boxes_of.call(metal2_merged).each do |piece|
    if piece.bottom < rail_keep || piece.top > cell_height - rail_keep
      edge = piece.bottom < rail_keep ? "bottom" : "top"
      miss.call("rail_keep", "Metal2 comes within #{microns(rail_keep)} um of the #{edge} edge, where the block's power " \
                             "grid puts Via1 arrays on the rail", piece.center.x, piece.center.y)
    end
  end
  checks << "rail_keep"
end

# report
File.write($report, JSON.pretty_generate({ "cell" => $cell, "checks" => checks, "misses" => misses, "landings" => landings }) + "\n")
puts "#{$cell}: #{checks.size} checks, #{misses.size} misses"
