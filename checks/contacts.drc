# Redundant contacts: every node that can hold two licon cuts holds two
#
#   klayout -b -r checks/contacts.drc -rd input=GDS -rd cell=CELL -rd rules=RULES -rd report=LYRDB

load(File.join(File.dirname(__FILE__), "rules.rb"))

rules = ibt_rules($rules, "rule" => %w[licon.1 licon.2 licon.5a licon.8], "two_cut" => %w[diff tap poly])
source(ibt_input($input), $cell)
report("Redundant licon cuts of #{$cell}", $report)

ibt_boundary(input(81, 4), $cell)
diff = input(65, 20)
tap = input(65, 44)
poly = input(66, 20)
licon = input(66, 44)

# Source and drain regions split at the gates, taps, and gate contact pads.
# Taps are merged first, because a tap drawn as two boxes is one node.
nodes = {
  "diff" => (diff - poly),
  "tap" => tap.merged,
  "poly" => (poly - diff).interacting(licon)
}

# Two cuts need room for their centres one cut and one spacing apart along the
# stack, after the enclosure that sets the two-cut length at its ends and the
# enclosure across it. licon.7 asks its 0.12 um of tap in one direction only.
step = rules["rule"]["licon.1"][0] + ibt_drawn(rules, "licon.2")
half = rules["rule"]["licon.1"][0] / 2.0
across = { "diff" => ibt_drawn(rules, "licon.5a"), "tap" => 0.0, "poly" => ibt_drawn(rules, "licon.8") }
dbu = 0.001
stack = (step / dbu).round

# Shrink each node by 1 dbu less than the room that a cut centre needs, since
# a node that holds the stack exactly shrinks to a line, which a region drops.
# A part at least 2 dbu across and the stack plus 2 dbu long holds the stack.
holds_two = lambda do |node, along, side|
  node.sized(1 - along, 1 - side, 2).each.any? { |part| part.bbox.width >= stack + 2 && part.bbox.height >= 2 } ||
    node.sized(1 - side, 1 - along, 2).each.any? { |part| part.bbox.height >= stack + 2 && part.bbox.width >= 2 }
end

found = 0
able = 0
holding = 0
bad = polygon_layer
cuts = licon.data
nodes.each do |kind, layer|
  along = ((rules["two_cut"][kind] - step) / 2.0 / dbu).round
  side = ((across[kind] + half) / dbu).round
  layer.data.each do |polygon|
    node = RBA::Region::new(polygon)
    count = cuts.inside(node).count
    two = holds_two.call(node, along, side)
    found += 1
    able += 1 if two
    holding += 1 if count >= 2
    if two && count == 1
      bad.data.insert(polygon)
      puts "contacts: #{$cell}: #{kind} node at #{polygon.bbox.to_dtype(dbu)} holds one cut where two fit"
    end
  end
end
bad.output("two_cuts", "a node that can hold two licon cuts at the drawn rules holds one")
puts "contacts: #{$cell}: #{found} nodes, #{able} can hold two cuts, #{holding} hold two, #{bad.data.count} violations"
