# Latch-up (LU.b) and wide-metal spacing on the final GDS

threads(1)
verbose(false)

{ "input" => $input, "top_cell" => $top_cell, "report" => $report }.each do |name, value|
  value.to_s.empty? and raise("latchup_wide_metal: give -rd #{name}=...")
end
File.file?($input) or raise("latchup_wide_metal: #{$input} is missing")

# KLayout takes a relative report path from the GDS's folder, so both are made absolute here
source(File.expand_path($input), $top_cell)
report("Latch-up and wide-metal spacing", File.expand_path($report))

# Every half-width below must be a whole number of database units, otherwise the
# opening rounds it and shifts the width limit.
dbu = source.layout.dbu
[0.15, 0.195, 2.5, 5.0].each do |half|
  units = half / dbu
  (units - units.round).abs < 1e-6 or raise("latchup_wide_metal: #{half} um is off the #{dbu} um grid")
end

# Front-end layers
activ = polygons(1, 0)
cont = polygons(6, 0)
nsd = polygons(7, 0)
nsd_block = polygons(7, 21)
psd = polygons(14, 0)
salblock = polygons(28, 0)
nwell = polygons(31, 0)
nbulay = polygons(32, 0)
pwell_block = polygons(46, 21)

# N+ and substrate ties
# N+ is active under nSD, or active that neither pSD nor nSD:block makes p-type. The wells
# are NWell and PWell:block. A tie is contacted P+ outside the wells, without SalBlock.
n_plus = activ & (nsd | (activ - (psd | nsd_block)))
p_plus = activ - n_plus
wells = nwell | pwell_block
n_outside = n_plus - wells
ties = (p_plus - wells - salblock).overlapping(cont)

# Ground over nBuLay and enclosed by NWell is an isolated PWell. Only ties inside the
# same isolated PWell hold it, so its N+ is judged against those alone.
isolated = nbulay - nwell
n_isolated = n_outside & isolated
n_substrate = n_outside - isolated

# Reach of 20 um
# The ties are grown by a 256-gon with corners on the axes, which falls short of the true
# circle by 1.5 nm at most, so the check is exact along the axes and slightly strict between.
# That growth is slow on a large block, so N+ is first cleared by a plain sizing of the ties
# by 14.14 um, whose corners lie 19.997 um from the tie, and only ties near what is left are
# grown.
circle = RBA::Polygon.new((0...256).map do |index|
  angle = 2 * Math::PI * index / 256
  RBA::Point.new((20.0 / dbu * Math.cos(angle)).round, (20.0 / dbu * Math.sin(angle)).round)
end)

substrate_ties = ties.not_overlapping(isolated)
beyond_box = n_substrate - substrate_ties.sized(14.14)
substrate_reach = substrate_ties.interacting(beyond_box.sized(20.1)).data.minkowski_sum(circle)

isolated_reach = RBA::Region.new
isolated.data.each do |well|
  well_region = RBA::Region.new(well)
  well_ties = ties.data & well_region
  well_ties.is_empty? or isolated_reach += well_ties.minkowski_sum(circle) & well_region
end

far = n_outside.dup
far.data = (beyond_box.data - substrate_reach) + (n_isolated.data - isolated_reach)
far.output("LU.b", "N+ active outside a well farther than 20 um from a substrate tie " +
  "(#{n_outside.count} N+ areas outside a well checked)")

# Wide-metal spacing
# A line is wide where an opening by half the width limit keeps it, which drops a line of
# exactly that width. The sides of the wide part are checked against every edge of the
# layer, so a notch in one polygon counts as a space. Pairs of two wide sides come from the
# check within one collection, which reports each pair once.
def wide_space(metal, width, run, space)
  wide = metal.sized(-width / 2).sized(width / 2)
  wide_sides = metal.edges & wide
  other_edges = metal.edges - wide_sides
  limits = projection_limits(run + source.layout.dbu, nil)
  both_wide = wide_sides.space(space, projection, limits)
  one_wide = wide_sides.separation(other_edges, space, projection, limits)
  [both_wide + one_wide, wide.count]
end

def wide_rule(name, layers, width, run, space, text)
  markers = []
  shapes = 0
  layers.each do |layer|
    found, count = wide_space(polygons(layer, 0), width, run, space)
    markers << found
    shapes += count
  end
  markers.inject(:+).output(name, "#{text} (#{shapes} wide shapes checked)")
end

metal1 = [8]
metal2_to_5 = [10, 30, 50, 67]
topmetal2 = [134]

wide_rule("M1.wide", metal1, 0.3, 1.0, 0.22,
  "Metal1 space below 0.22 um beside a line wider than 0.3 um over a run above 1 um")
wide_rule("M1.wide10", metal1, 10.0, 10.0, 0.6,
  "Metal1 space below 0.6 um beside a line wider than 10 um over a run above 10 um")
wide_rule("Mx.wide", metal2_to_5, 0.39, 1.0, 0.24,
  "Metal2 to Metal5 space below 0.24 um beside a line wider than 0.39 um over a run above 1 um")
wide_rule("Mx.wide10", metal2_to_5, 10.0, 10.0, 0.6,
  "Metal2 to Metal5 space below 0.6 um beside a line wider than 10 um over a run above 10 um")
wide_rule("TM2.wide", topmetal2, 5.0, 50.0, 5.0,
  "TopMetal2 space below 5 um beside a line wider than 5 um over a run above 50 um")
