# Reading the rule file that tech/rules.tcl writes

# The rule file as a hash: "margin", "rule" => {name => [kit, drawn, kind]},
# "two_cut" => {layer => length}, "edge" => {layer => clearance},
# "band" => {layer => [low, high]}. needs names the lines that the deck
# reads, as {"rule" => [name, ...], "two_cut" => [layer, ...], ...}; the file
# must hold each of them.
def ibt_rules(path, needs)
  path && File.readable?(path) or raise "rule file #{path.inspect} is missing or unreadable"
  rules = { "rule" => {}, "two_cut" => {}, "edge" => {}, "band" => {} }
  File.readlines(path).each_with_index do |line, index|
    words = line.split
    next if words.empty? || words[0].start_with?("#")
    begin
      case words[0]
      when "margin" then rules["margin"] = Float(words[1])
      when "rule" then rules["rule"][words[1]] = [Float(words[2]), Float(words[3]), words.fetch(4)]
      when "two_cut" then rules["two_cut"][words[1]] = Float(words[2])
      when "edge" then rules["edge"][words[1]] = Float(words[2])
      when "band" then rules["band"][words[1]] = [Float(words[2]), Float(words[3])]
      else raise ArgumentError
      end
    rescue ArgumentError, TypeError, IndexError
      raise "rule file #{path} line #{index + 1} can't be read: #{line.strip}"
    end
  end
  rules["margin"] or raise "rule file #{path} has no margin"

  # name every line that the deck reads and the file lacks
  missing = %w[rule two_cut edge band].flat_map do |kind|
    (needs[kind] || []).reject { |name| rules[kind].key?(name) }.map { |name| "#{kind} #{name}" }
  end
  missing.empty? or raise "rule file #{path} lacks #{missing.join(", ")}"
  rules
end

# the drawn value of a named rule
def ibt_drawn(rules, name)
  rules["rule"][name] or raise "rule file has no rule #{name}"
  rules["rule"][name][1]
end

# the GDS must be there and readable before the deck reads it
def ibt_input(path)
  path && File.readable?(path) or raise "GDS #{path.inspect} is missing or unreadable"
  path
end

# The cell's boundary (areaid.standardc, 81/4) as one box in database units.
# A cell without one is refused, because an empty cell would otherwise pass
# with no node and no edge to check.
def ibt_boundary(layer, cell)
  region = layer.data
  region.is_empty? and raise "cell #{cell} has no boundary (81/4)"
  region.is_box? or raise "cell #{cell} has a boundary (81/4) that is no single rectangle"
  region.bbox
end
