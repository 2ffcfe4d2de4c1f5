# Drawn margins: every spacing and enclosure that the drawing library draws, at the kit rule plus the margin
#
#   klayout -b -r checks/margins.drc -rd input=GDS -rd cell=CELL -rd rules=RULES -rd report=LYRDB

load(File.join(File.dirname(__FILE__), "rules.rb"))

# read the rules, edges and bands that the deck checks
checked = %w[difftap.3 poly.2 licon.2 li.3 ct.2 met1.2 npc.2 nsd.2 poly.4 difftap.9 difftap.11 licon.11 licon.14
  licon.9 difftap.8 difftap.10 licon.5a licon.8 nsd.5a nsd.5b ct.4 met1.4 licon.5c licon.7 licon.8a li.5 met1.5
  poly.8 poly.7]
edges = %w[diff poly li1 npc met1]
rules = ibt_rules($rules, "rule" => checked, "edge" => edges, "band" => %w[li1 met1])
unknown = rules["edge"].keys - edges
unknown.empty? or raise "rule file #{$rules} has edge lines for layers that the deck does not know: #{unknown.join(", ")}"
source(ibt_input($input), $cell)
report("Drawn margins of #{$cell}", $report)

# the drawn value of a rule, and its name as the kit gives it with the drawn value
dbu = 0.001
drawn = lambda { |name| ibt_drawn(rules, name) }
title = lambda { |name, what| "#{name} + #{rules["margin"]} : #{what} : #{drawn.call(name)}um" }

# count, print and report the markers of one rule
count = 0
check = lambda do |layer, name, what|
  count += layer.count
  layer.data.each { |marker| puts "margins: #{$cell}: #{name} at #{marker.bbox.to_dtype(dbu)}" }
  layer.output(name, rules["rule"].key?(name) ? title.call(name, what) : what)
end

diff = input(65, 20)
tap = input(65, 44)
poly = input(66, 20)
licon = input(66, 44)
li = input(67, 20)
mcon = input(67, 44)
met1 = input(68, 20)
nwell = input(64, 20)
npc = input(95, 20)
nsdm = input(93, 44)
psdm = input(94, 20)
box = ibt_boundary(input(81, 4), $cell)

gate = diff & poly
ndiff = diff & nsdm
pdiff = diff & psdm
ntap = tap & nsdm
ptap = tap & psdm
diffcon = licon & diff
tapcon = licon & tap
polycon = (licon & poly) - diff - tap

# spacing within a layer
check.call((diff | tap).space(drawn.call("difftap.3"), euclidian), "difftap.3", "min. difftap spacing")
check.call(poly.space(drawn.call("poly.2"), euclidian), "poly.2", "min. poly spacing")
check.call(licon.space(drawn.call("licon.2"), euclidian), "licon.2", "min. licon spacing")
check.call(li.space(drawn.call("li.3"), euclidian), "li.3", "min. li spacing")
check.call(mcon.space(drawn.call("ct.2"), euclidian), "ct.2", "min. mcon spacing")
check.call(met1.space(drawn.call("met1.2"), euclidian), "met1.2", "min. met1 spacing")
check.call(npc.space(drawn.call("npc.2"), euclidian), "npc.2", "min. npc spacing")
check.call(nsdm.space(drawn.call("nsd.2"), euclidian) + psdm.space(drawn.call("nsd.2"), euclidian), "nsd.2", "min. implant spacing")

# spacing between layers
# poly that leaves a gate touches its diffusion there, which is no spacing
check.call((poly - diff - tap).separation(diff, drawn.call("poly.4"), euclidian).with_distance(1.dbu, nil),
  "poly.4", "min. poly spacing to diff")
check.call(ndiff.separation(nwell, drawn.call("difftap.9"), euclidian), "difftap.9", "min. n diff spacing to nwell")
check.call(ptap.separation(nwell, drawn.call("difftap.11"), euclidian), "difftap.11", "min. p tap spacing to nwell")
check.call(diffcon.separation(gate, drawn.call("licon.11"), euclidian), "licon.11", "min. diff licon spacing to gate")
check.call(polycon.separation(diff | tap, drawn.call("licon.14"), euclidian), "licon.14", "min. poly licon spacing to diff")
check.call(polycon.separation(pdiff, drawn.call("licon.9"), euclidian), "licon.9", "min. poly licon spacing to p diff")

# enclosure on every side
check.call(nwell.enclosing(pdiff, drawn.call("difftap.8"), euclidian), "difftap.8", "min. nwell enclosure of p diff")
check.call(nwell.enclosing(ntap, drawn.call("difftap.10"), euclidian), "difftap.10", "min. nwell enclosure of n tap")
check.call(diff.enclosing(diffcon, drawn.call("licon.5a"), euclidian), "licon.5a", "min. diff enclosure of licon")
check.call(poly.enclosing(polycon, drawn.call("licon.8"), euclidian), "licon.8", "min. poly enclosure of licon")
check.call(nsdm.enclosing(ndiff, drawn.call("nsd.5a"), euclidian) + psdm.enclosing(pdiff, drawn.call("nsd.5a"), euclidian),
  "nsd.5a", "min. implant enclosure of diff")
check.call(nsdm.enclosing(ntap, drawn.call("nsd.5b"), euclidian) + psdm.enclosing(ptap, drawn.call("nsd.5b"), euclidian),
  "nsd.5b", "min. implant enclosure of tap")
check.call(li.enclosing(mcon, drawn.call("ct.4"), euclidian), "ct.4", "min. li enclosure of mcon")
check.call(met1.enclosing(mcon, drawn.call("met1.4"), euclidian), "met1.4", "min. met1 enclosure of mcon")

# An enclosing check sees only an inner shape that lies inside its outer
# layer, so a shape that sticks out of it, or has none, is marked here.
check.call(pdiff - nwell, "difftap.8", "p diff outside nwell")
check.call(ntap - nwell, "difftap.10", "n tap outside nwell")
check.call(diff - nsdm - psdm, "nsd.5a", "diff outside both implants")
check.call(tap - nsdm - psdm, "nsd.5b", "tap outside both implants")
check.call(mcon - li, "ct.4", "mcon outside li")
check.call(mcon - met1, "met1.4", "mcon outside met1")

# Enclosure in one direction, in the kit deck's form: a cut fails where two
# adjacent edges both lack the enclosure.
one_direction = lambda do |outer, inner, name, what|
  short = outer.enclosing(inner, drawn.call(name), projection).second_edges
  corners = short.width(angle_limit(100.0), 1.dbu)
  check.call(inner.interacting(corners.polygons(1.dbu)), name, what)
end
one_direction.call(diff, diffcon, "licon.5c", "min. diff enclosure of licon in one direction")
one_direction.call(tap, tapcon, "licon.7", "min. tap enclosure of licon in one direction")
one_direction.call(poly, polycon, "licon.8a", "min. poly enclosure of licon in one direction")
one_direction.call(li, licon, "li.5", "min. li enclosure of licon in one direction")
one_direction.call(met1, mcon, "met1.5", "min. met1 enclosure of mcon in one direction")

# Extension past a gate. Ibtrim's gates stand upright, so poly runs past the
# diffusion in y and diffusion past the poly in x.
poly_extension = (drawn.call("poly.8") / dbu).round
diff_extension = (drawn.call("poly.7") / dbu).round
check.call(gate.sized(0, poly_extension) - poly - diff, "poly.8", "min. poly extension past diff")
check.call(gate.sized(diff_extension, 0) - diff - poly, "poly.7", "min. diff extension past a gate")

# The edge rule: each layer keeps its clearance from the left and right cell
# edge; li1 and met1 within their bands, off the rails.
layers = { "diff" => diff | tap, "poly" => poly, "li1" => li, "npc" => npc, "met1" => met1 }
edges.each do |name|
  clearance = rules["edge"][name]
  low, high = rules["band"][name] || [box.bottom * dbu, box.top * dbu]
  inset = (clearance / dbu).round
  zone = polygon_layer
  zone.data.insert(RBA::Box::new(box.left, (low / dbu).round, box.left + inset, (high / dbu).round))
  zone.data.insert(RBA::Box::new(box.right - inset, (low / dbu).round, box.right, (high / dbu).round))
  check.call(layers[name] & zone, "edge.#{name}", "edge.#{name} : min. #{name} clearance from the left and right cell edge : #{clearance}um")
end

puts "margins: #{$cell}: #{rules["rule"].size} rules read, #{count} violations"
