# Reading the rule file that tech/rules.tcl writes

# the rule file as a hash: "margin", "rule" => {name => [kit, drawn, kind]},
# "two_cut" => {layer => length}, "edge" => {layer => clearance},
# "band" => {layer => [low, high]}
def ibt_rules(path)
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
