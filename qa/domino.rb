# Domino structure check of one cell netlist (extracted or schematic).
#
#   klayout -b -r qa/domino.rb -rd netlist=build/extracted/CELL.spice -rd report=build/qa/CELL.txt
#
# Optional: -rd cell=NAME when the file holds several subcircuits, -rd clock=CLK.
# Exit status 0 when every check passes, 1 on a violation or an unreadable netlist.

require "fileutils"

module DominoQA

  MODELS = { "sg13_lv_nmos" => :nmos, "sg13_lv_pmos" => :pmos }
  SUPPLY = "VDD"
  GROUND = "VSS"
  EARLY_LIMITS = [0.05, 0.5]
  LATE_LIMITS = [0.05, 1.5]

  class Error < StandardError
  end

  Device = Struct.new(:name, :type, :drain, :gate, :source, :width, :length) do
    def other(net)
      drain == net ? source : drain
    end

    def touches?(net)
      drain == net || source == net
    end

    def strength
      width / length
    end

    def label
      format("%s %.3g/%.3g", name, width * 1e6, length * 1e6)
    end
  end

  Circuit = Struct.new(:name, :ports, :devices)

  # netlist reader

  SCALE = { "t" => 1e12, "g" => 1e9, "meg" => 1e6, "k" => 1e3, "m" => 1e-3,
            "u" => 1e-6, "n" => 1e-9, "p" => 1e-12, "f" => 1e-15, "a" => 1e-18 }

  def self.number(text, where)
    match = /\A([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*\z/i.match(text)
    raise Error, "#{where}: '#{text}' is not a number" unless match
    value = match[1].to_f
    match[2] ? value * SCALE[match[2].downcase] : value
  end

  def self.read(path, wanted)
    raise Error, "#{path}: no such netlist" unless File.file?(path)
    begin
      text = File.read(path)
    rescue SystemCallError => e
      raise Error, "#{path}: cannot be read (#{e.message})"
    end
    raise Error, "#{path}: netlist is empty" if text.strip.empty?

    lines = []
    text.each_line.with_index(1) do |raw, number|
      line = raw.sub(/[;$].*/, "").strip
      next if line.empty? || line.start_with?("*")
      if line.start_with?("+")
        raise Error, "#{path}:#{number}: continuation with no line before it" if lines.empty?
        lines.last[1] << " " << line[1..]
      else
        lines << [number, line.dup]
      end
    end

    circuits = []
    current = nil
    lines.each do |number, line|
      where = "#{path}:#{number}"
      words = line.split
      keyword = words[0].downcase
      if keyword == ".subckt"
        raise Error, "#{where}: .subckt inside #{current.name}" if current
        raise Error, "#{where}: .subckt without a name" if words.size < 2
        current = Circuit.new(words[1], words[2..].reject { |w| w.include?("=") }, [])
      elsif keyword == ".ends"
        raise Error, "#{where}: .ends without .subckt" unless current
        circuits << current
        current = nil
      elsif keyword == ".end"
        next
      elsif current.nil?
        raise Error, "#{where}: '#{line}' lies outside a subcircuit"
      elsif keyword.start_with?("x")
        current.devices << device(words, where)
      elsif keyword.start_with?("c") || keyword.start_with?("r")
        raise Error, "#{where}: passive element needs two nets and a value" unless words.size == 4
        number(words[3], where)
      else
        raise Error, "#{where}: cannot place '#{line}'"
      end
    end
    raise Error, "#{path}: subcircuit #{current.name} has no .ends" if current
    raise Error, "#{path}: no subcircuit" if circuits.empty?

    if wanted
      circuit = circuits.find { |c| c.name == wanted }
      raise Error, "#{path}: no subcircuit #{wanted}" unless circuit
      circuit
    elsif circuits.size > 1
      raise Error, "#{path}: #{circuits.size} subcircuits, name one with -rd cell=NAME"
    else
      circuits[0]
    end
  end

  def self.device(words, where)
    nets = words[1..].take_while { |w| !w.include?("=") }
    params = words[(nets.size + 1)..]
    raise Error, "#{where}: device needs four nets and a model" unless nets.size == 5
    model = nets.pop
    type = MODELS[model.downcase]
    raise Error, "#{where}: unknown device model '#{model}' (known: #{MODELS.keys.join(', ')})" unless type

    values = {}
    params.each do |param|
      key, value = param.split("=", 2)
      raise Error, "#{where}: '#{param}' is not a parameter" if key.to_s.empty? || value.to_s.empty?
      values[key.downcase] = value
    end
    %w[w l].each do |key|
      raise Error, "#{where}: device has no #{key}=" unless values[key]
    end
    width = number(values["w"], where) * (values["m"] ? number(values["m"], where) : 1)
    length = number(values["l"], where)
    raise Error, "#{where}: device size must be positive" unless width > 0 && length > 0
    Device.new(words[0], type, nets[0], nets[1], nets[2], width, length)
  end

  # parallel devices and fingers merged: same type, gate, length and channel nets

  def self.merge(devices)
    groups = devices.group_by { |d| [d.type, d.gate, d.length, [d.drain, d.source].sort] }
    groups.values.map do |group|
      first = group[0]
      Device.new(group.map(&:name).join("+"), first.type, first.drain, first.gate, first.source,
                 group.sum(&:width), first.length)
    end
  end

  # switch-level state at the end of precharge (clock low, data low, dynamic nodes high)

  def self.precharge_state(devices, fixed)
    state = fixed.dup
    nets = devices.flat_map { |d| [d.drain, d.source, d.gate] }.uniq - fixed.keys
    20.times do
      conducting = devices.select do |d|
        d.type == :nmos ? state[d.gate] == 1 : state[d.gate] == 0
      end
      changed = false
      nets.each do |net|
        reached = reach(net, conducting, fixed.keys)
        value = if reached.include?(SUPPLY) && !reached.include?(GROUND) then 1
                elsif reached.include?(GROUND) && !reached.include?(SUPPLY) then 0
                end
        next if state[net] == value
        state[net] = value
        changed = true
      end
      return state unless changed
    end
    raise Error, "the precharge state does not settle"
  end

  # the instant CLK rises: CLK high, every other gate still at its precharge value

  def self.start_state(devices, precharge, fixed, clock)
    gates = precharge.merge(fixed).merge(clock => 1)
    conducting = devices.select do |d|
      d.type == :nmos ? gates[d.gate] == 1 : gates[d.gate] == 0
    end
    state = fixed.merge(clock => 1)
    stops = state.keys
    nets = devices.flat_map { |d| [d.drain, d.source, d.gate] }.uniq - stops
    nets.each do |net|
      reached = reach(net, conducting, stops)
      state[net] = if reached.include?(SUPPLY) && !reached.include?(GROUND) then 1
                   elsif reached.include?(GROUND) && !reached.include?(SUPPLY) then 0
                   end
    end
    state
  end

  def self.reach(start, conducting, stops)
    seen = [start]
    queue = [start]
    until queue.empty?
      net = queue.shift
      conducting.each do |d|
        next unless d.touches?(net)
        other = d.other(net)
        next if seen.include?(other)
        seen << other
        queue << other unless stops.include?(other)
      end
    end
    seen
  end

  # pull-down paths through data-gated nmos, from a dynamic node to the foot

  def self.paths(dynamic, devices, data)
    pulldown = devices.select { |d| d.type == :nmos && data.include?(d.gate) }
    footers = lambda do |net|
      devices.select { |d| d.type == :nmos && !data.include?(d.gate) && d.touches?(net) && d.other(net) == GROUND }
    end
    found = []
    walk = lambda do |net, visited, path|
      pulldown.each do |d|
        next unless d.touches?(net) && !path.include?(d)
        next_net = d.other(net)
        next if visited.include?(next_net) || next_net == SUPPLY
        step = path + [d]
        if next_net == GROUND
          found << [step, GROUND, []]
        elsif !footers.call(next_net).empty?
          found << [step, next_net, footers.call(next_net)]
        else
          walk.call(next_net, visited + [next_net], step)
        end
      end
    end
    walk.call(dynamic, [dynamic], [])
    found
  end

  def self.strength(path, footers)
    resistance = path.sum { |d| 1.0 / d.strength }
    resistance += 1.0 / footers.sum(&:strength) unless footers.empty?
    1.0 / resistance
  end

  def self.check(circuit, clock)
    ports = circuit.ports
    [SUPPLY, GROUND, clock].each do |pin|
      raise Error, "#{circuit.name}: no #{pin} pin" unless ports.include?(pin)
    end
    devices = merge(circuit.devices)
    channel = devices.flat_map { |d| [d.drain, d.source] }
    outputs = ports.select { |p| channel.include?(p) } - [SUPPLY, GROUND]
    data = ports - outputs - [SUPPLY, GROUND, clock]
    raise Error, "#{circuit.name}: no output pin" if outputs.empty?
    raise Error, "#{circuit.name}: no data pin" if data.empty?

    # a clock-gated pull-up whose net also has a pull-down free of data devices is a static clock gate
    clocked = devices.select { |d| d.type == :nmos && !data.include?(d.gate) }
    dynamic = devices.select { |d| d.type == :pmos && d.gate == clock && d.touches?(SUPPLY) }
                     .map { |d| d.other(SUPPLY) }.uniq
                     .reject { |net| net != SUPPLY && reach(net, clocked, [SUPPLY, GROUND]).include?(GROUND) }
    raise Error, "#{circuit.name}: no dynamic node (no pmos from #{SUPPLY} gated by #{clock} onto a net without a static pull-down)" if dynamic.empty?

    fixed = { SUPPLY => 1, GROUND => 0, clock => 0 }
    data.each { |pin| fixed[pin] = 0 }
    dynamic.each { |net| fixed[net] = 1 }
    state = start_state(devices, precharge_state(devices, fixed), fixed, clock)

    lines = []
    failures = []
    worst = nil
    dynamic.each do |node|
      lines << "dynamic node #{node}"
      failures << "dynamic node #{node} is the pin #{node}" if ports.include?(node)

      found = paths(node, devices, data)
      failures << "dynamic node #{node} has no pull-down path to a foot" if found.empty?
      keepers = devices.select { |d| d.type == :pmos && d.gate != clock && d.touches?(SUPPLY) && d.other(SUPPLY) == node }
      failures << "dynamic node #{node} has no keeper" if keepers.empty?
      next if found.empty?

      keepers.each do |keeper|
        if keeper.gate == SUPPLY
          lines << "keeper #{keeper.label} (pmos) gate #{SUPPLY}, never on"
          failures << "keeper #{keeper.name} never turns on (gate on #{SUPPLY})"
          next
        end
        gate = state[keeper.gate]
        raise Error, "#{circuit.name}: cannot tell whether keeper #{keeper.name} is on at the start of evaluation (gate #{keeper.gate} undecided as CLK rises)" if gate.nil?
        late = gate == 1
        limits = late ? LATE_LIMITS : EARLY_LIMITS
        path, foot, footers = found.min_by { |p, _, f| strength(p, late ? f : []) }
        path_strength = strength(path, late ? footers : [])
        ratio = keeper.strength / path_strength
        pass = ratio >= limits[0] && ratio <= limits[1]
        counted = late && !footers.empty? ? " with footers #{footers.map(&:label).join(', ')}" : ""
        lines << format("keeper %s (%s) gate %s, %s: weakest path %s to %s%s, W/L %.3f; ratio %.3f, limit %.2f to %.2f, %s",
                        keeper.label, keeper.type, keeper.gate, late ? "turns on later" : "on at the start of evaluation",
                        path.map { |d| "#{d.label} (#{d.gate})" }.join(" + "), foot, counted, path_strength,
                        ratio, limits[0], limits[1], pass ? "pass" : "FAIL")
        failures << format("keeper %s ratio %.3f outside %.2f to %.2f", keeper.name, ratio, limits[0], limits[1]) unless pass
        margin = [ratio / limits[1], limits[0] / ratio].max
        worst = [margin, keeper.name, ratio, limits] if worst.nil? || margin > worst[0]
      end
    end

    outputs.each do |pin|
      drivers = devices.select { |d| d.touches?(pin) }
      pullup = drivers.select { |d| d.type == :pmos && d.other(pin) == SUPPLY }
      pulldown = drivers.select { |d| d.type == :nmos && d.other(pin) == GROUND }
      problems = []
      problems << "#{drivers.size - pullup.size - pulldown.size} device(s) other than the inverter on it" if drivers.size != pullup.size + pulldown.size
      problems << "#{pullup.size} pmos from #{SUPPLY}" if pullup.size != 1
      problems << "#{pulldown.size} nmos to #{GROUND}" if pulldown.size != 1
      gates = (pullup + pulldown).map(&:gate).uniq
      problems << "gates on #{gates.join(', ')}" if gates.size > 1
      problems << "input #{gates[0]} is not a dynamic node" if gates.size == 1 && !dynamic.include?(gates[0])
      problems << "is a dynamic node" if dynamic.include?(pin)
      driver = (pullup + pulldown).map { |d| "#{d.label} (#{d.type}, gate #{d.gate})" }.join(", ")
      lines << "output #{pin}: #{driver.empty? ? 'no driver' : driver}; #{problems.empty? ? 'pass' : 'FAIL, ' + problems.join(', ')}"
      failures << "output #{pin}: #{problems.join(', ')}" unless problems.empty?
    end

    [lines, failures, worst, dynamic]
  end

  def self.main(netlist, report, cell, clock)
    raise Error, "no netlist given (-rd netlist=FILE)" if netlist.to_s.empty?
    circuit = read(netlist, cell)
    lines, failures, worst, dynamic = check(circuit, clock)
    verdict = failures.empty? ? "pass" : "FAIL"
    text = ["cell #{circuit.name}", "netlist #{netlist}", *lines, *failures.map { |f| "violation: #{f}" }, "result #{verdict}"]
    if report && !report.empty?
      FileUtils.mkdir_p(File.dirname(report))
      File.write(report, text.join("\n") + "\n")
    end
    summary = worst ? format("worst keeper %s ratio %.3f (limit %.2f to %.2f)", worst[1], worst[2], *worst[3]) : "no keeper ratio"
    puts "#{circuit.name}: #{verdict}, #{dynamic.size} dynamic node(s), #{summary}"
    failures.each { |f| $stderr.puts "#{circuit.name}: #{f}" }
    failures.empty?
  end
end

begin
  ok = DominoQA.main($netlist, $report, $cell, $clock || "CLK")
rescue DominoQA::Error => e
  $stderr.puts "domino qa: #{e.message}"
  ok = false
end
exit(ok ? 0 : 1)
