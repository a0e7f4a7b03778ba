# --------------------------------------------------------------------------
# hv_spacing.drc    HV diffusion and tap spacing to n-well
# --------------------------------------------------------------------------
#
# Stands in for hvdifftap.18, .20 and .24 of the kit's periphery rules,
# which the kit's KLayout deck does not hold and Magic holds only at
# 0.13 um and 0.34 um. Every n-well of this block sits at high voltage, so
# every n-well counts as HV_nwell here.

raise "hv_spacing: no input layout given" unless $input
raise "hv_spacing: no report file given" unless $report

if $top_cell
  source($input, $top_cell)
else
  source($input)
end
report("hv_spacing", $report)

deep

# Layers
nwell = polygons(64, 20)
diff  = polygons(65, 20)
tap   = polygons(65, 44)
hvi   = polygons(75, 20)
nsdm  = polygons(93, 44)
psdm  = polygons(94, 20)

p_tap    = tap & psdm
n_hvdiff = (diff & nsdm) & hvi

# Spacings to HV n-well
SPACING = 0.43

p_tap.separation(nwell, SPACING, euclidian).output(
  "hvdifftap.20", "hvdifftap.20 : min. spacing of p+ tap to HV n-well : 0.43um")
n_hvdiff.separation(nwell, SPACING, euclidian).output(
  "hvdifftap.18", "hvdifftap.18/24 : min. spacing of n+ HV diff to HV n-well : 0.43um")
