# klayout -zz -rd cell=epidom_ao22_fb_1 -rd fanin=4 -rd drive=1 -rd out=build/gds/epidom_ao22_fb_1.gds -r layout/ao_fb.rb

load File.join(File.dirname(__FILE__), "frame.rb")

raise "the AND-OR has a fan-in of 4, got #{$fanin.inspect}" unless $fanin.to_s == "4"
raise "only drive 1 is drawn, got #{$drive.inspect}" unless $drive.to_s == "1"
name = $cell.to_s
raise "cell #{name.inspect} is not epidom_ao22_fb_1" unless name == "epidom_ao22_fb_1"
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
LINE = Epidom::LINE
HEAD = Epidom::CONT / 2 + Epidom::POLY_ENCLOSURE

# pmos columns stay 0.11 um inside the cell edges, for 0.18 um of the frame's pSD around them
EDGE = 0.26

# on the keeper side the pmos chain VDD, MK, DYN, KG, M3, M2 sets where the stack starts
x_out = EDGE
x_vss = x_out + 0.51
x_keep = x_vss + 0.57
x_kg_pmos = x_keep + 0.51
g_m3 = x_kg_pmos + 0.255
g_m2 = g_m3 + 0.31
x_foot_left = g_m2 + 0.255
x_kg = x_foot_left - 0.51
# M4 gate 0.07 um off the KG column, which leaves 0.18 um to the M5 head on track 1
g_m4 = x_kg - 0.47
n4_step = g_m4 - 0.35

# evaluation stack F, A2, NA, A1, D, B1, NB, B2, F'. NA and NB have no contact,
# so each series pair sits at poly spacing
g_a2 = x_foot_left + 0.255
g_a1 = g_a2 + 0.31
x_dyn = g_a1 + 0.255
g_b1 = x_dyn + 0.255
g_b2 = g_b1 + 0.31
x_foot_right = g_b2 + 0.255
x_pre = x_foot_left + 0.51

# footer side F', MFB, VSS, MFT, F'', then the clock inverters on a strip of their own
x_vss_footer = x_foot_right + 0.51
x_foot_mft = x_vss_footer + 0.57
x_clkb = x_foot_mft + 0.51
x_vss_clock = x_clkb + 0.51
x_clkd = x_vss_clock + 0.51

width = ((x_clkd + EDGE) / Epidom::SITE - 1e-6).ceil * Epidom::SITE

# a jumper within 0.07 um of a track of the platform's 0.48 um Metal2 grid blocks that
# track alone, so each one moves towards the nearest track as far as its pads allow
METAL2_PITCH = 0.48
on_track = lambda do |x, low, high|
  ((x / METAL2_PITCH).round * METAL2_PITCH).clamp(low, high)
end
keep_jumper = on_track.call(x_keep, x_keep, x_keep + 0.09)
clkb_jumper = on_track.call(x_clkb, x_clkb - 0.08, x_clkb)
clkd_jumper = on_track.call(x_clkd, x_clkd - 0.14, x_clkd)

layout = Epidom.new_layout
c = Epidom::Cell.new(layout, name, width)
c.frame

gate_pad = lambda do |x, y|
  c.poly_contact(x, y)
  c.hline(x - 0.13, x + 0.13, y)
end

# nmos diffusion, first strip: MON, M5, M4, M1, the stack, MFB and MFT
g_out = x_out + 0.255
g_m5 = x_vss + 0.255
g_m1 = x_kg + 0.255
g_mfb = x_foot_right + 0.255
g_mft = x_vss_footer + 0.285
c.diffusion(x_out, 0.94, N_TOP)
c.diffusion(x_vss, 0.94, N_TOP)
c.channel(x_out, x_vss, 0.94, N_TOP)
# full width for M5 from under the VSS contact, clear of the MON gate
c.channel(x_vss - 0.07, n4_step, N_BOTTOM, N_TOP)
c.channel(n4_step, x_kg, 1.29, N_TOP)
[x_kg, x_foot_left, x_dyn, x_foot_right, x_vss_footer].each { |x| c.diffusion(x, N_BOTTOM, N_TOP) }
c.channel(x_kg, x_vss_footer, N_BOTTOM, N_TOP)
# MFT is narrow, and its gate clears the steps to the contact columns on both sides
c.channel(x_vss_footer, x_foot_mft, N_BOTTOM, N_BOTTOM + 0.15)
c.diffusion(x_foot_mft, N_BOTTOM, 1.00)

# second strip: MDN1 and MDN2 around a shared VSS column
g_dn1 = x_clkb + 0.255
g_dn2 = x_vss_clock + 0.255
[x_clkb, x_vss_clock, x_clkd].each { |x| c.diffusion(x, N_BOTTOM, 1.00) }
c.channel(x_clkb, x_clkd, N_BOTTOM, 1.00)

# MON gate, and the M4 and M1 gates joined at the bottom as DYN
c.gate(g_out, 0.13, 0.94 - 0.18, 3.48)
c.gate(g_m4, 0.50, 0.33, TRACK2 - 0.15)
c.gate(g_m1, 0.13, 0.33, N_TOP + 0.18)
c.box(:gatpoly, g_m4, 0.33, g_m1 + 0.065, 0.46)
dyn_low = BOTTOM + 0.04
c.poly_contact(g_m4, dyn_low)
c.hline(g_m4 - 0.13, g_m4 + 0.13, dyn_low)
c.vline(g_m4, dyn_low - LINE, TOP_ROW + LINE)

# M5 gate, contacted right of its gate on track 1
m5_pad = g_m5 + 0.085
c.gate(g_m5, 0.13, N_BOTTOM - 0.18, TRACK1)
c.box(:gatpoly, g_m5 - 0.065, TRACK1 - 0.15, m5_pad + 0.15, TRACK1 + 0.15)
c.poly_contact(m5_pad, TRACK1)

# MON and M4 gate heads on track 2, the M4 head also taking the M3 gate
mon_pad = g_out + 0.115
c.box(:gatpoly, g_out - 0.065, TRACK2 - 0.15, mon_pad + 0.15, TRACK2 + 0.15)
c.poly_contact(mon_pad, TRACK2)
c.box(:gatpoly, g_m4 - 0.25, TRACK2 - 0.15, g_m3 + 0.065, TRACK2 + 0.15)
c.cont(g_m4, TRACK2)

# output and VSS columns, and KG contacted low under the DYN row
c.cont(x_out, TOP_ROW)
c.cont(x_vss, 1.11)
c.vline(x_vss, 0.0, 1.24)
c.cont(x_kg, LOW)

# FOOT on the lower row at both ends of the stack, DYN on the upper row in the middle
c.cont(x_foot_left, FOOT_ROW)
c.cont(x_foot_right, FOOT_ROW)
c.cont(x_dyn, TOP_ROW)
c.hline(x_foot_left - 0.13, x_foot_right + 0.13, FOOT_ROW)
c.hline(g_m4 - LINE, x_dyn + 0.13, TOP_ROW)

# a contact head can't sit beside the end cap of a gate 0.31 um away, so the outer heads
# step outwards, the A1 head steps towards D and B1 is contacted on track 1
[g_a2, g_a1, g_b2].each { |g| c.gate(g, 0.13, 0.33, N_TOP + 0.18) }
c.gate(g_b1, 0.13, N_BOTTOM - 0.18, TRACK1 + HEAD)
# bottom pads reach away from the neighbouring pad to keep 0.18 um of Metal1 between them
heads = {
  "A2" => [g_a2 + 0.065 - HEAD, 0.19, 0.13],
  "A1" => [g_a1 - 0.065 + HEAD, 0.17, 0.15],
  "B2" => [g_b2 - 0.065 + HEAD, 0.13, 0.19]
}
heads.each do |pin, (x, left, right)|
  c.poly_contact(x, BOTTOM)
  c.pin(pin, x - left, 0.40, x + right, 0.69)
end
# B1 pad between the DYN row and track 2, long enough for the Metal1 area rule
b1_head = g_b1 + 0.065 - HEAD
c.poly_contact(b1_head, TRACK1)
c.pin("B1", b1_head - 0.135, TRACK1 - 0.11, b1_head + 0.275, TRACK1 + 0.11)

# footer gates: MFB from CLKD on track 1, MDN2 from CLKB on track 3, and MFT and
# MDN1 joined by a poly bar on track 2 that takes the CLK contact
c.gate(g_mfb, 0.13, N_BOTTOM - 0.18, 1.81)
gate_pad.call(g_mfb, TRACK1)
c.gate(g_mft, 0.13, N_BOTTOM - 0.18, TRACK2)
c.gate(g_dn1, 0.13, N_BOTTOM - 0.18, 3.25)
c.gate(g_dn2, 0.13, N_BOTTOM - 0.18, 3.25)
gate_pad.call(g_dn2, TRACK3)
c.box(:gatpoly, g_mft - 0.065, TRACK2 - HEAD, g_dn1 + 0.065, TRACK2 + HEAD)
c.cont(x_foot_mft, TRACK2)

# FOOT climbs at F' to the upper row and drops to the MFT drain
c.cont(x_foot_right, TOP_ROW)
c.vline(x_foot_right, FOOT_ROW - LINE, TOP_ROW + LINE)
c.hline(x_foot_right - 0.13, x_foot_mft + LINE, TOP_ROW)
c.cont(x_foot_mft, LOW)
c.vline(x_foot_mft, LOW - LINE - 0.05, TOP_ROW + LINE)
[x_vss_footer, x_vss_clock].each do |x|
  c.cont(x, LOW)
  c.vline(x, 0.0, LOW + LINE + 0.05)
end
c.cont(x_clkd, LOW)
c.cont(x_clkb, LOW)

# pmos row
# MOP reaches below the gate-contact row because no middle track passes over it
mk_width = 0.15
g_mk = x_vss + 0.285
# the MK head sits just right of its gate, 0.18 um from the MON head and the M4 head,
# and the MOP source below the MK channel is narrowed to keep 0.07 um from it
mk_pad = g_mk + 0.045
c.diffusion(x_out, 2.26, 3.30)
c.diffusion(x_vss, P_BOTTOM, 3.30)
c.channel(x_out, mk_pad - HEAD - 0.07, 2.26, P_BOTTOM)
c.channel(x_out, x_vss, P_BOTTOM, 3.30)
c.channel(x_vss, x_keep, P_BOTTOM, P_BOTTOM + mk_width)
c.diffusion(x_keep, P_BOTTOM, P_BOTTOM + 0.30)
c.diffusion(x_kg_pmos, P_BOTTOM, P_BOTTOM + 0.30)
c.channel(x_kg_pmos, x_foot_left, P_BOTTOM, P_BOTTOM + 0.30)
# the VDD column of M2 and MPRE is full height only from 0.04 um left of its centre,
# which keeps M2 a plain contacted half-pitch away and gives MPRE its 0.23 um source
c.diffusion(x_foot_left, P_BOTTOM, P_BOTTOM + 0.30)
c.channel(x_foot_left - 0.04, x_pre, P_BOTTOM, P_BOTTOM + 0.60)
c.diffusion(x_pre, P_BOTTOM, P_BOTTOM + 0.60)
[x_clkb, x_vss_clock, x_clkd].each { |x| c.diffusion(x, P_BOTTOM, P_BOTTOM + 0.45) }
c.channel(x_clkb, x_clkd, P_BOTTOM, P_BOTTOM + 0.45)

# MK, gate KG, drain DYN through a Metal2 jumper from track 2
c.gate(g_mk, 0.13, 2.25, P_BOTTOM + mk_width + 0.18)
c.box(:gatpoly, g_mk - 0.065, TRACK3 - HEAD, mk_pad + HEAD, TRACK3 + HEAD)
c.poly_contact(mk_pad, TRACK3)
c.cont(x_keep, P_ROW)
c.jumper(keep_jumper, [TRACK2, :h], [P_ROW, :h])
c.m1(x_keep - 0.145, P_ROW - 0.105, x_keep + 0.145, P_ROW + 0.215)

# M3 gate from the M4 head, M2 gate CLKB, MPRE gate CLK
# NKP has no contact, so M2 follows M3 at poly spacing and takes its head on the right
g_pre = x_foot_left + 0.255
m2_pad = g_m2 + 0.085
pre_pad = g_pre + 0.085
c.gate(g_m3, 0.13, TRACK2, P_BOTTOM + 0.30 + 0.18)
c.gate(g_m2, 0.13, 2.25, P_BOTTOM + 0.30 + 0.18)
c.box(:gatpoly, g_m2 - 0.065, TRACK3 - HEAD, m2_pad + HEAD, TRACK3 + HEAD)
c.poly_contact(m2_pad, TRACK3)
c.gate(g_pre, 0.13, TRACK2, P_BOTTOM + 0.60 + 0.18)
c.box(:gatpoly, g_pre - 0.065, TRACK2 - HEAD, pre_pad + HEAD, TRACK2 + HEAD)
gate_pad.call(pre_pad, TRACK2)

# pmos contacts
[2.41, P_ROW, P_ROW2].each { |y| c.cont(x_out, y) }
[2.80, P_ROW2].each { |y| c.cont(x_vss, y) }
c.vline(x_vss, 2.67, 3.78)
[x_kg_pmos, x_foot_left, x_pre, x_clkb, x_clkd].each { |x| c.cont(x, P_ROW) }
c.vline(x_foot_left, P_ROW - LINE, 3.78)
c.hline(x_foot_left - 0.13, x_foot_left + 0.13, P_ROW)
# a raised contact with no wide pad, which leaves room for the CLKD jumper and keeps
# the line's end clear of CLKB on track 3
c.cont(x_vss_clock, P_ROW + 0.03)
c.vline(x_vss_clock, P_ROW - 0.10, 3.78)

# X output column, widened below track 2 only
c.pin("X", x_out - LINE, TOP_ROW - LINE - 0.05, x_out + LINE, P_ROW2 + LINE + 0.05)
c.m1(x_out - 0.14, 1.40, x_out + 0.14, 1.75)

# KG: Metal2 jumper from the nmos contact across tracks 1 and 2 to the pmos row,
# then the M3 drain and the branch down to the MK gate
c.jumper(x_kg, [LOW, :h], [P_ROW, :h])
c.m1(x_kg - 0.145, LOW - 0.105, x_kg + 0.175, LOW + 0.18)
c.m1(x_kg_pmos - LINE, P_ROW - 0.105, x_kg + 0.145, P_ROW + 0.13)
c.vline(x_kg_pmos, TRACK3 - LINE, P_ROW)
c.m1(mk_pad - 0.13, TRACK3 - LINE, x_kg_pmos, TRACK3 + LINE)

# DYN on track 2 from the M4 head to the MON gate and the MK drain jumper
c.m1(mon_pad - LINE, TRACK2 - 0.13, mon_pad + LINE, TRACK2 + 0.13)
c.hline(mon_pad - LINE, g_m4 + 0.13, TRACK2)

# DYN from the upper row up to the MPRE drain
c.vline(x_pre, TOP_ROW, TRACK1)
c.jumper(x_pre, [TRACK1, :h], [P_ROW, :h])
c.m1(x_pre - 0.145, P_ROW - 0.105, x_pre + 0.145, P_ROW + 0.215)

# CLK: from the pin on track 2 to MPRE, down at M1 and along track 1 to M5
c.hline(m5_pad - 0.13, g_m1 + LINE, TRACK1)
c.m1(g_m1 - LINE, TRACK1, g_m1 + LINE, TRACK2 + LINE)
# the pin stops short of the CLKB jumper pad on track 3
clk_end = clkb_jumper - 0.24
c.hline(g_m1 - LINE, clk_end, TRACK2)
c.pin("CLK", g_mft, TRACK2 - 0.11, clk_end, TRACK2 + 0.11)

# CLKB from MDN1 and MDP1 along track 3 to MDN2 and M2
c.jumper(clkb_jumper, [LOW, :v], [TRACK3, :h])
c.m1(x_clkb - 0.105, 0.56, x_clkb + 0.105, LOW + 0.145)
c.m1(x_clkb - 0.145, TRACK3 - 0.105, x_clkb + 0.145, P_ROW + 0.105)
c.hline(m2_pad - 0.13, g_dn2, TRACK3)

# CLKD from MDN2 and MDP2 along track 1 to MFB
# the upper stop is raised to clear the MDN2 contact pad on track 3
c.jumper(clkd_jumper, [LOW, :v], [TRACK1, :h], [P_ROW + 0.05, :v])
c.m1(x_clkd - 0.105, 0.56, x_clkd + 0.105, LOW + 0.145)
c.m1(x_clkd - 0.145, P_ROW - 0.105, x_clkd + 0.145, P_ROW + 0.215)
c.hline(g_mfb - 0.13, x_clkd, TRACK1)

layout.write($out)
