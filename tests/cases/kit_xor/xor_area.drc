# XOR area of Activ, GatPoly and Metal1 between two cells, for tests/test_kit_xor.py: a second
# measurement, by KLayout's DRC engine, of what lugate.kit_xor computes with klayout.db Regions.
#   klayout -b -r xor_area.drc -rd gds_a=A.gds -rd cell_a=A -rd gds_b=B.gds -rd cell_b=B -rd orient=R0
# Cell A is put in orient (R0, MX, MY or R180: the row cell orientations) and moved so that the
# box around its three layers sits on cell B's; prints "<layer> <XOR area in µm²>" per layer.
a = layout($gds_a, $cell_a)
b = layout($gds_b, $cell_b)
flat

# orientation -> (rotation in degrees, mirror at the x axis first)
orients = { "R0" => [0, false], "MX" => [0, true], "MY" => [180, true], "R180" => [180, false] }
rot, mirror = orients[$orient] || raise("orient #{$orient}: not one of #{orients.keys.join(', ')}")
t = RBA::DCplxTrans::new(1.0, rot, mirror, 0.0, 0.0)

layers = { "Activ" => [1, 0], "GatPoly" => [5, 0], "Metal1" => [8, 0] }
la = layers.transform_values { |ld| a.input(*ld).transformed(t) }
lb = layers.transform_values { |ld| b.input(*ld) }
box_a = la.values.inject(:+).bbox
box_b = lb.values.inject(:+).bbox
dx = box_b.left - box_a.left
dy = box_b.bottom - box_a.bottom
layers.each_key do |name|
  puts "#{name} #{(la[name].moved(dx, dy) ^ lb[name]).area}"
end
