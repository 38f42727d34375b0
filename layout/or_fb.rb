# klayout -zz -rd cell=epidom_or8_fb_1 -rd fanin=8 -rd drive=1 -rd out=build/gds/epidom_or8_fb_1.gds -r layout/or_fb.rb

load File.join(File.dirname(__FILE__), "frame.rb")

fanin = Integer($fanin.to_s, 10, exception: false)
raise "fan-in must be even and at least 2, got #{$fanin.inspect}" if fanin.nil? || fanin < 2 || fanin.odd?
drive = Integer($drive.to_s, 10, exception: false)
raise "only drive 1 is drawn, got #{$drive.inspect}" unless drive == 1
name = $cell.to_s
raise "cell #{name.inspect} is not epidom_or#{fanin}_fb_#{drive}" unless name == "epidom_or#{fanin}_fb_#{drive}"
raise "no output file given (-rd out=PATH)" if $out.to_s.empty?

# contact and track heights
BOTTOM = 0.48
LOW = 0.85
FOOT_ROW = 0.95
TOP_ROW = 1.29
TRACK1 = 1.66
TRACK2 = 2.03
TRACK3 = 2.40
P_ROW = 2.77
P_ROW2 = 3.15

N_BOTTOM = 0.70
N_TOP = 1.44
P_BOTTOM = 2.62
LINE = 0.08

# the OR16 keeper is twice as wide, against the leakage of sixteen inputs at 125 C
keeper_width = fanin >= 16 ? 0.30 : 0.15

# column positions, left to right; x_kg_pmos and x_nkp are pmos columns only
x_out = 0.26
x_vss = x_out + 0.51
x_n4 = x_vss + 0.51
x_keep = x_vss + 0.57
x_kg_pmos = x_vss + 1.08
x_nkp = x_kg_pmos + 0.51
g_m4 = x_n4 + 0.48
x_kg = g_m4 + 0.54
stack = (0..fanin).map { |k| x_kg + 0.51 * (k + 1) }
x_ft = stack.last
x_rvss = x_ft + 0.51
x_clkd = x_rvss + 0.57
x_clkb = x_clkd + 0.51
x_lvss = x_clkb + 0.51
x_foot = x_lvss + 0.57

pitch = Epidom::SITE
width = ((x_foot + 0.255) / pitch).ceil * pitch

layout = Epidom.new_layout
c = Epidom::Cell.new(layout, name, width)
c.frame

# Metal1 lines of minimum width
line = lambda do |x1, x2, y|
  c.m1(x1, y - LINE, x2, y + LINE)
end
vline = lambda do |x, y1, y2|
  c.m1(x - LINE, y1, x + LINE, y2)
end
gate_pad = lambda do |x, y|
  c.poly_contact(x, y)
  c.m1(x - 0.13, y - LINE, x + 0.13, y + LINE)
end

# output inverter MON, then M5, M4 and M1 from VSS to FOOT
g_out = x_out + 0.255
g_m5 = x_vss + 0.255
g_m1 = x_kg + 0.255
c.diffusion(x_out, 0.94, N_TOP)
c.diffusion(x_vss, 0.94, N_TOP)
c.channel(x_out, x_vss, 0.94, N_TOP)
# full width for M5 from under the VSS contact, clear of the MON gate
c.channel(x_vss - 0.07, x_n4, N_BOTTOM, N_TOP)
c.diffusion(x_n4, N_BOTTOM, N_TOP)
c.channel(x_n4, x_kg, 1.29, N_TOP)
c.diffusion(x_kg, N_BOTTOM, N_TOP)
c.channel(x_kg, stack.last, N_BOTTOM, N_TOP)
stack.each { |x| c.diffusion(x, N_BOTTOM, N_TOP) }

# MON gate on its own; M4 and M1 gates tied together at the bottom as DYN
c.gate(g_out, 0.13, 0.94 - 0.18, 3.48)
c.gate(g_m4, 0.50, 0.33, TRACK2 - 0.15)
c.gate(g_m1, 0.13, 0.33, N_TOP + 0.18)
c.box(:gatpoly, g_m4, 0.33, g_m1 + 0.065, 0.46)
# comb contact under M4, with the drop from the DYN row
dyn_low = BOTTOM + 0.04
c.poly_contact(g_m4, dyn_low)
c.m1(g_m4 - 0.13, dyn_low - LINE, g_m4 + 0.13, dyn_low + LINE)
vline.call(g_m4, dyn_low - LINE, TOP_ROW + LINE)

# M5 gate, contacted right of its gate on track 1
m5_pad = g_m5 + 0.085
c.gate(g_m5, 0.13, N_BOTTOM - 0.18, TRACK1)
c.box(:gatpoly, g_m5 - 0.065, TRACK1 - 0.15, m5_pad + 0.15, TRACK1 + 0.15)
c.poly_contact(m5_pad, TRACK1)

# MON and M4 gate heads on track 2; the M4 head also takes the M3 gate
g_m3 = x_kg_pmos + 0.255
mon_pad = g_out + 0.115
c.box(:gatpoly, g_out - 0.065, TRACK2 - 0.15, mon_pad + 0.15, TRACK2 + 0.15)
c.poly_contact(mon_pad, TRACK2)
c.box(:gatpoly, g_m4 - 0.25, TRACK2 - 0.15, g_m3 + 0.065, TRACK2 + 0.15)
c.cont(g_m4, TRACK2)

# output and VSS columns; KG is contacted low, under the DYN row
c.cont(x_out, TOP_ROW)
c.cont(x_vss, 1.11)
vline.call(x_vss, 0.0, 1.24)
c.cont(x_kg, LOW)

# evaluation stack: FOOT on the lower row, DYN on the upper row, inputs pinned below
stack.each_with_index do |x, k|
  if k.even?
    c.cont(x, FOOT_ROW)
  else
    c.cont(x, TOP_ROW)
  end
end
line.call(stack.first - 0.13, stack.last + 0.13, FOOT_ROW)
line.call(g_m4 - LINE, stack[-2] + 0.13, TOP_ROW)
fanin.times do |i|
  g = stack[i] + 0.255
  c.gate(g, 0.13, 0.33, 1.62)
  c.poly_contact(g, BOTTOM)
  c.pin("A#{i}", g - 0.16, 0.40, g + 0.16, 0.69)
end

# footer side: MFB, MDN2, MDN1 and MFT
g_fb = x_ft + 0.255
g_dn2 = x_rvss + 0.285
g_dn1 = x_clkb + 0.255
g_ftr = x_lvss + 0.285
c.channel(x_rvss, x_clkd, N_BOTTOM, 1.00)
c.diffusion(x_clkd, N_BOTTOM, 1.00)
c.diffusion(x_rvss, N_BOTTOM, N_TOP)
[x_clkb, x_lvss, x_foot].each { |x| c.diffusion(x, N_BOTTOM, 1.00) }
c.channel(x_clkb, x_lvss, N_BOTTOM, 1.00)
# MFT is narrow; its gate clears the steps to the contact columns on both sides
c.channel(x_lvss, x_foot, N_BOTTOM, N_BOTTOM + 0.15)
c.channel(x_ft, x_rvss, N_BOTTOM, N_TOP)

c.gate(g_fb, 0.13, N_BOTTOM - 0.18, 1.81)
gate_pad.call(g_fb, TRACK1)
c.gate(g_dn2, 0.13, N_BOTTOM - 0.18, 3.25)
gate_pad.call(g_dn2, TRACK3)
c.gate(g_dn1, 0.13, N_BOTTOM - 0.18, 3.25)
c.gate(g_ftr, 0.13, N_BOTTOM - 0.18, 2.095)
c.box(:gatpoly, g_dn1 - 0.065, TRACK2 - 0.15, g_ftr + 0.065, TRACK2 + 0.15)
c.poly_contact(x_lvss, TRACK2)

# FOOT carries on along the upper row past the footers
c.cont(x_ft, TOP_ROW)
vline.call(x_ft, FOOT_ROW - LINE, TOP_ROW + LINE)
line.call(x_ft - 0.13, x_foot + LINE, TOP_ROW)
c.cont(x_foot, LOW)
vline.call(x_foot, LOW - LINE - 0.05, TOP_ROW + LINE)
[x_rvss, x_lvss].each do |x|
  c.cont(x, LOW)
  vline.call(x, 0.0, LOW + LINE + 0.05)
end
c.cont(x_clkd, LOW)
c.cont(x_clkb, LOW)

# pmos row
# MOP reaches below the gate-contact row because no middle track passes over it
c.diffusion(x_out, 2.26, 3.30)
c.diffusion(x_vss, 2.26, 3.30)
c.channel(x_out, x_vss, 2.26, 3.30)
c.channel(x_vss, x_keep, P_BOTTOM, P_BOTTOM + keeper_width)
c.diffusion(x_keep, P_BOTTOM, P_BOTTOM + 0.30)
c.diffusion(x_kg_pmos, P_BOTTOM, P_BOTTOM + 0.30)
c.diffusion(x_nkp, P_BOTTOM, P_BOTTOM + 0.30)
c.channel(x_kg_pmos, x_nkp, P_BOTTOM, P_BOTTOM + 0.30)
c.channel(x_nkp, stack[0], P_BOTTOM, P_BOTTOM + 0.30)
c.diffusion(stack[0], P_BOTTOM, P_BOTTOM + 0.60)
c.diffusion(stack[1], P_BOTTOM, P_BOTTOM + 0.60)
c.channel(stack[0], stack[1], P_BOTTOM, P_BOTTOM + 0.60)
[x_rvss, x_clkd, x_clkb, x_lvss].each { |x| c.diffusion(x, P_BOTTOM, P_BOTTOM + 0.45) }
c.channel(x_rvss, x_clkd, P_BOTTOM, P_BOTTOM + 0.45)
c.channel(x_clkb, x_lvss, P_BOTTOM, P_BOTTOM + 0.45)

# MK, gate KG, drain DYN through a Metal2 jumper from track 2
g_mk = x_vss + 0.285
c.gate(g_mk, 0.13, 2.25, P_BOTTOM + keeper_width + 0.18)
# the MK contact sits right of its gate to keep its head off the MOP diffusion
mk_pad = g_mk + 0.085
c.box(:gatpoly, g_mk - 0.065, TRACK3 - 0.15, mk_pad + 0.15, TRACK3 + 0.15)
c.poly_contact(mk_pad, TRACK3)
c.cont(x_keep, P_ROW)
c.jumper(x_keep, [TRACK2, :h], [P_ROW, :h])
c.m1(x_keep - 0.145, P_ROW - 0.105, x_keep + 0.145, P_ROW + 0.215)

# M3 gate from the M4 head, M2 gate CLKB, MPRE gate CLK
g_m2 = stack[0] - 0.285
g_pre = stack[0] + 0.255
c.gate(g_m3, 0.13, TRACK2, P_BOTTOM + 0.30 + 0.18)
c.gate(g_m2, 0.13, 2.25, P_BOTTOM + 0.30 + 0.18)
gate_pad.call(g_m2, TRACK3)
c.gate(g_pre, 0.13, 1.88, P_BOTTOM + 0.60 + 0.18)
gate_pad.call(g_pre, TRACK2)

# pmos contacts
[2.41, P_ROW, P_ROW2].each { |y| c.cont(x_out, y) }
[2.80, P_ROW2].each { |y| c.cont(x_vss, y) }
vline.call(x_vss, 2.67, 3.78)
c.cont(x_kg_pmos, P_ROW)
c.cont(stack[0], P_ROW)
vline.call(stack[0], P_ROW - LINE, 3.78)
line.call(stack[0] - 0.13, stack[0] + 0.13, P_ROW)
c.cont(stack[1], P_ROW)
[x_rvss, x_clkd, x_clkb, x_lvss].each { |x| c.cont(x, P_ROW) }
[x_rvss, x_lvss].each do |x|
  vline.call(x, P_ROW - LINE, 3.78)
  line.call(x - 0.13, x + 0.13, P_ROW)
end

# X output column, widened below track 2 only
c.pin("X", x_out - LINE, TOP_ROW - LINE - 0.05, x_out + LINE, P_ROW2 + LINE + 0.05)
c.m1(x_out - 0.14, 1.40, x_out + 0.14, 1.75)

# KG: Metal2 jumper from the nmos contact across tracks 1 and 2 to the pmos row,
# then the M3 drain and the branch down to the MK gate
c.jumper(x_kg, [LOW, :h], [P_ROW, :h])
c.m1(x_kg - 0.145, LOW - 0.105, x_kg + 0.175, LOW + 0.18)
line.call(x_kg_pmos - 0.13, x_kg, P_ROW)
vline.call(x_kg_pmos, TRACK3 - LINE, P_ROW + LINE + 0.05)
c.m1(mk_pad - 0.13, TRACK3 - LINE, x_kg_pmos, TRACK3 + LINE)

# DYN on track 2 from the M4 head to the MON gate and the MK drain jumper
c.m1(mon_pad - LINE, TRACK2 - 0.13, mon_pad + LINE, TRACK2 + 0.13)
line.call(mon_pad - LINE, g_m4 + 0.13, TRACK2)

# DYN from the stack up to the MPRE drain
vline.call(stack[1], TOP_ROW, TRACK1)
c.jumper(stack[1], [TRACK1, :h], [P_ROW, :h])
c.m1(stack[1] - 0.145, P_ROW - 0.105, stack[1] + 0.145, P_ROW + 0.215)

# CLK: footer-side U to MPRE, down at M1 and along track 1 to M5
line.call(m5_pad - 0.13, g_m1 + LINE, TRACK1)
c.m1(g_m1 - LINE, TRACK1, g_m1 + LINE, TRACK2 + LINE)
line.call(g_m1 - LINE, x_lvss + 0.16, TRACK2)
c.pin("CLK", x_lvss - 0.16, TRACK1 - LINE, x_lvss + 0.16, TRACK2 + 0.15)

# CLKB from MDN1 up to the line and across to M2
c.jumper(x_clkb, [LOW, :v], [TRACK3, :h])
c.m1(x_clkb - 0.105, 0.56, x_clkb + 0.105, LOW + 0.145)
c.m1(x_clkb - 0.145, TRACK3 - 0.105, x_clkb + 0.145, P_ROW + 0.105)
line.call(g_m2 - 0.13, x_clkb, TRACK3)

# CLKD from MDN2 to MFB and up to MDP2
c.jumper(x_clkd, [LOW, :v], [TRACK1, :h], [P_ROW, :h])
c.m1(x_clkd - 0.105, 0.56, x_clkd + 0.105, LOW + 0.145)
c.m1(x_clkd - 0.145, P_ROW - 0.105, x_clkd + 0.145, P_ROW + 0.215)
line.call(g_fb - 0.13, x_clkd + 0.145, TRACK1)

layout.write($out)
