# Kadelo rule deck: guard rings and delay-chain drains (doc/rules.rst)
#
#   klayout -b -r rules/rings.drc -rd input=LAYOUT.gds -rd report=OUT.lyrdb [-rd topcell=CELL]

# limits of the specification, in um
RING_DIST = 1.25
DRAIN_SPACE = 1.00

# the delay-chain stage and its output pin
CHAIN_CELL = "DLYP_X1"
CHAIN_OUTPUT = "Y"

$input or raise("rings.drc: no layout given (-rd input=FILE)")
$report or raise("rings.drc: no report file given (-rd report=FILE)")
$topcell ? source($input, $topcell) : source($input)
report("Kadelo rings and delay-chain drains", $report)
flat
verbose(false)

# kit layers
activ = input(1, 0)
poly = input(5, 0)
cont = input(6, 0)
psd = input(14, 0)
nwell = input(31, 0)
metal1 = input(8, 0)
metal1_label = labels(8, 25)
via1 = input(19, 0)
metal2 = input(10, 0)
via2 = input(29, 0)
metal3 = input(30, 0)
via3 = input(49, 0)
metal4 = input(50, 0)
via4 = input(66, 0)
metal5 = input(67, 0)
top_via1 = input(125, 0)
top_metal1 = input(126, 0)
top_via2 = input(133, 0)
top_metal2 = input(134, 0)

# devices and ties
# Poly never crosses a ring, so every Activ under poly belongs to a transistor and the rest are ties.
gate = activ & poly
device = activ.interacting(gate)
ties = activ - device
ptap = (ties & psd) - nwell
ntap = (ties & nwell) - psd
nmos = device - psd
pmos = device & psd
drain = device - poly

# rails
rails = {}
%w[VSS VDD].each do |name|
  label = metal1_label.texts(name)
  label.is_empty? && raise("rings.drc: #{source.cell_name} has no #{name} label on Metal1 (8/25)")
  rail = metal1.interacting(label)
  rail.is_empty? && raise("rings.drc: the #{name} label of #{source.cell_name} lies on no Metal1")
  rails[name] = rail
end

# RING.n and RING.p: closed rings around every transistor
ptap_holes = ptap.holes
ntap_holes = ntap.holes
nmos.not_inside(ptap_holes).output("RING.n", "NMOS Activ outside the hole of a closed ptap ring")
pmos.not_inside(ntap_holes & nwell).output("RING.p", "PMOS Activ outside the hole of a closed ntap ring in NWell")

# RING.tie: a contact from every ring to its own rail
untied = ptap.not_interacting(cont & ptap & rails["VSS"]) + ntap.not_interacting(cont & ntap & rails["VDD"])
untied.output("RING.tie", "ptap ring with no contact to VSS, or ntap ring with no contact to VDD")

# RING.dist: every transistor point near its ring
# Shrinking a hole gives the exact distance to the ring for the rectangular holes that the rings
# draw. Where a ring corner juts into a hole, diamond_limit cuts the shrunk hole at 45 degrees
# there, so no point farther than the limit is missed, and one down to 0.71 times the limit
# from that corner can be reported. The default square corner would pass points up to 1.41
# times the limit away.
far = (nmos & ptap_holes.sized(-RING_DIST.um, diamond_limit)) + (pmos & ntap_holes.sized(-RING_DIST.um, diamond_limit))
far.output("RING.dist", "transistor Activ more than #{RING_DIST} um from its ring")

# farthest Activ point from its ring, by bisection to 1 nm
farthest = lambda do |devices, holes|
  inside = devices & holes
  next nil if inside.is_empty?
  low, high = 0, 1
  high *= 2 until (inside & holes.sized(-high.dbu, diamond_limit)).is_empty?
  while high - low > 1
    middle = (low + high) / 2
    (inside & holes.sized(-middle.dbu, diamond_limit)).is_empty? ? high = middle : low = middle
  end
  high
end
[["NMOS", nmos, ptap_holes], ["PMOS", pmos, ntap_holes]].each do |kind, devices, holes|
  distance = farthest.call(devices, holes)
  puts "RING.dist farthest #{kind} #{distance ? format('%.3f um', distance * source.layout.dbu) : 'none'}"
end

# DRAIN.space: the drains of each delay-chain net, found from the output label of every
# chain stage by connectivity down to the source and drain Activ
connect(drain, cont)
connect(poly, cont)
connect(cont, metal1)
connect(metal1, via1)
connect(via1, metal2)
connect(metal2, via2)
connect(via2, metal3)
connect(metal3, via3)
connect(via3, metal4)
connect(metal4, via4)
connect(via4, metal5)
connect(metal5, top_via1)
connect(top_via1, top_metal1)
connect(top_metal1, top_via2)
connect(top_via2, top_metal2)
netlist
nets = l2n_data

layout = source.layout
top = source.cell_obj
stage = layout.cell(CHAIN_CELL)
outputs, places = [], []
if stage
  stage.shapes(layout.layer(8, 25)).each { |shape| outputs << shape.text if shape.is_text? && shape.text_string == CHAIN_OUTPUT }
  outputs.empty? && raise("rings.drc: #{CHAIN_CELL} has no #{CHAIN_OUTPUT} label on Metal1 (8/25)")
  if top.cell_index == stage.cell_index
    places << RBA::ICplxTrans.new
  else
    instances = RBA::RecursiveInstanceIterator.new(layout, top)
    instances.targets = [stage.cell_index]
    until instances.at_end?
      places << instances.trans * instances.inst_trans
      instances.next
    end
  end
end

# the deck runs flat, so every net is one of the top cell
chains = {}
places.product(outputs).each do |place, output|
  point = place * output.trans.disp.to_p
  net = nets.probe_net(metal1.data, point)
  net || raise("rings.drc: no net at the #{CHAIN_OUTPUT} label of #{CHAIN_CELL} at #{point}")
  found = nets.shapes_of_net(net, drain.data, true)
  found.is_empty? && raise("rings.drc: the #{CHAIN_OUTPUT} net of #{CHAIN_CELL} at #{point} reaches no drain")
  chains[net.cluster_id] ||= found
end

# only nets whose boxes come within the limit are compared
reach = (DRAIN_SPACE / source.layout.dbu).round
near = chains.values.combination(2).select { |first, second| first.bbox.enlarged(reach, reach).overlaps?(second.bbox) }
as_layer = lambda { |found| polygon_layer.tap { |layer| found.each { |polygon| layer.insert(polygon) } } }
close = near.map { |first, second| as_layer.call(first).separation(as_layer.call(second), DRAIN_SPACE.um) }
close = close.inject(:+) || polygon_layer
close.output("DRAIN.space", "drains of two delay-chain nets closer than #{DRAIN_SPACE} um")
puts "DRAIN.space chain nets #{chains.size}"

puts "rings.drc finished"
