# Draws one cell from its layout source; run by atsyn draw under klayout -b
require "json"

def read_json(path, what)
  raise "no #{what} given" if path.nil? || path.empty?
  raise "no #{what} at #{path}" unless File.file?(path)
  JSON.parse(File.read(path))
rescue JSON::ParserError => error
  raise "#{what} #{path} is not JSON: #{error.message}"
end

source = read_json($layout, "layout source")
rules = read_json($rules, "rule table")["rules"]
template = read_json($template, "template")
measures = read_json($measures, "kit measures")
layer_pairs = read_json($layers, "layer table")
raise "no output path given" if $out.nil? || $out.empty?
raise "#{$layout} was made for template #{source["template"]}, not #{template["name"]}" if source["template"] != template["name"]

def nm(rules, name)
  entry = rules[name] or raise "the rule table has no #{name}"
  (entry["value"] * 1000).round
end

layout = RBA::Layout.new
layout.dbu = 0.001
cell = layout.create_cell(source["cell"])
layers = {}
layer_pairs.each { |name, pair| layers[name] = layout.layer(pair[0], pair[1]) }
box = lambda { |layer, x0, y0, x1, y1| cell.shapes(layers[layer]).insert(RBA::Box.new(x0, y0, x1, y1)) }
width = source["width"]
height = source["height"]
raise "cell height #{height} differs from the template's #{template["height"]}" if height != template["height"]

# boundary
box.call("prBoundary", 0, 0, width, height)

# devices
source["devices"].each do |layer, rects|
  rects.each { |rect| box.call(layer, *rect) }
end

# wells and implants
nwell = measures["nwell"]
box.call("NWell", -nwell["past_left"], nwell["y_low"], width + nwell["past_right"], nwell["y_high"])
psd = measures["psd_p_devices"]
box.call("pSD", -psd["past_left"], psd["y_low"], width + psd["past_right"], psd["y_high"])

# ties
tie = measures["substrate_tie"]
box.call("Activ", -tie["activ"]["past_left"], tie["activ"]["y_low"], width + tie["activ"]["past_right"], tie["activ"]["y_high"])
box.call("pSD", -tie["psd"]["past_left"], tie["psd"]["y_low"], width + tie["psd"]["past_right"], tie["psd"]["y_high"])
well = measures["well_tie"]["activ"]
box.call("Activ", -well["past_left"], well["y_low"], width + well["past_right"], well["y_high"])
contacts = measures["tie_contacts"]
half = contacts["size"] / 2
x = contacts["x_offset"]
while x <= width - contacts["x_offset_right"]
  [contacts["bottom_y_centre"], contacts["top_y_centre"]].each { |y| box.call("Cont", x - half, y - half, x + half, y + half) }
  x += contacts["x_pitch"]
end

# nets
contact_half = nm(rules, "Cnt.a") / 2
via_half = nm(rules, "V1.a") / 2
source["nets"].each do |net, shapes|
  shapes["Metal1"].each { |rect| box.call("Metal1", *rect) }
  shapes["Metal2"].each { |rect| box.call("Metal2", *rect) }
  shapes["Cont"].each { |x, y| box.call("Cont", x - contact_half, y - contact_half, x + contact_half, y + contact_half) }
  shapes["Via1"].each { |x, y| box.call("Via1", x - via_half, y - via_half, x + via_half, y + via_half) }
end

# pins and labels
source["pins"].each do |name, pin|
  pin["shapes"].each { |rect| box.call("Metal1.pin", *rect) }
  x, y = pin["label"]
  cell.shapes(layers["Metal1.text"]).insert(RBA::Text.new(name, RBA::Trans.new(x, y)))
  # a signal pin's Metal2 stripe, the pin of the LEF
  if pin["stripe"]
    box.call("Metal2.pin", *pin["stripe"])
    x, y = pin["stripe_label"]
    cell.shapes(layers["Metal2.text"]).insert(RBA::Text.new(name, RBA::Trans.new(x, y)))
  end
end

layout.write($out)
puts "drew #{source["cell"]}: #{width} x #{height} nm"
