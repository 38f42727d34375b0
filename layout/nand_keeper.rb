load File.join(File.dirname(__FILE__), "frame.rb")

module Epidom
  # Footed domino OR whose keeper gate KG is NAND(CLKD, DYN), drawn for the
  # conditional-keeper cell (keepers MK1 and MK2) and the HS cell (MK alone, as :k2).
  module NandKeeper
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
    N_MAX = 1.44
    P_BOTTOM = 2.62
    P_TOP = 3.30
    COLUMN = 0.30
    PITCH = 0.51
    METAL2_PITCH = 0.48

    # the break left of the stack is 0.06 um over a pitch, so that the DYN jumper's
    # pad clears the FOOT line and the KG and DYN jumpers block one Metal2 track each
    BREAK = PITCH + 0.06

    DEVICES = %i[pre pd ft dp1 dn1 dp2 dn2 np1 np2 nn1 nn2 op on k2].freeze
    PMOS = %i[pre dp1 dp2 np1 np2 k1 k2].freeze

    # cell name and fan-in from the -rd variables, checked against the name; suffix is ck or hs
    def self.arguments(suffix)
      fanin = Integer($fanin.to_s, 10, exception: false)
      raise "fan-in must be even and at least 4, got #{$fanin.inspect}" if fanin.nil? || fanin < 4 || fanin.odd?
      drive = Integer($drive.to_s, 10, exception: false)
      raise "only drive 1 is drawn, got #{$drive.inspect}" unless drive == 1
      name = $cell.to_s
      raise "cell #{name.inspect} is not epidom_or#{fanin}_#{suffix}_#{drive}" unless name == "epidom_or#{fanin}_#{suffix}_#{drive}"
      raise "no output file given (-rd out=PATH)" if $out.to_s.empty?
      [name, fanin]
    end

    def self.check(widths, keeper)
      names = DEVICES + (keeper ? [:k1] : [])
      missing = names - widths.keys
      raise "no width for #{missing.join(', ')}" unless missing.empty?
      names.each do |device|
        most = if device == :op
                 P_TOP - 2.26
               elsif PMOS.include?(device)
                 P_TOP - P_BOTTOM
               else
                 N_MAX - N_BOTTOM
               end
        w = widths[device]
        raise "width of #{device} is #{w.inspect}, not 0.15 to #{most.round(2)} um" unless w.is_a?(Numeric) && w >= 0.15 && w <= most + 1e-9
      end
    end

    # contact to gate centre: one contacted half-pitch, or 0.03 um more where the
    # column's diffusion reaches past the channel, to keep the gate off the step
    def self.half(channel, column)
      column[0] < channel[0] - 1e-9 || column[1] > channel[1] + 1e-9 ? 0.285 : 0.255
    end

    def self.nmos(width)
      [N_BOTTOM, N_BOTTOM + width]
    end

    def self.n_column(*widths)
      [N_BOTTOM, N_BOTTOM + [COLUMN, *widths].max]
    end

    def self.pmos(width)
      [P_BOTTOM, P_BOTTOM + width]
    end

    def self.p_column(*widths)
      [P_BOTTOM, P_BOTTOM + [COLUMN, *widths].max]
    end

    def self.top_pmos(width)
      [P_TOP - width, P_TOP]
    end

    def self.draw(name, fanin, widths, out, keeper:)
      check(widths, keeper)
      w = widths

      # nmos and pmos extents of every diffusion column and channel
      n_x = n_column(w[:on])
      n_vss = n_column(w[:on], w[:nn2])
      n_kg = n_column(w[:nn1])
      p_x = top_pmos([COLUMN, w[:op]].max)
      p_vdd = [[P_TOP - w[:op], P_TOP - w[:np2]].min, P_TOP]
      p_kg = top_pmos([COLUMN, w[:np2], w[:np1]].max)
      p_vdd2 = keeper ? [P_BOTTOM, P_TOP] : top_pmos([COLUMN, w[:np1]].max)
      p_dyn = p_column(*(keeper ? [w[:k1], w[:k2]] : [w[:k2]]))
      p_vdd3 = [P_BOTTOM, P_TOP]
      p_pre = p_column(w[:pre])
      n_stack = n_column(w[:pd])
      n_rvss = n_column(w[:ft], w[:dn1])
      n_clkb = n_column(w[:dn1])
      p_rvdd = p_column(w[:dp1])
      p_clkb = p_column(w[:dp1])
      n_lvss = n_column(w[:dn2])
      n_clkd = n_column(w[:dn2])
      p_lvdd = p_column(w[:dp2])
      p_clkd = p_column(w[:dp2])

      pair = lambda do |left, n_channel, p_channel, n_left, p_left, n_right, p_right|
        gate = left + [half(n_channel, n_left), half(p_channel, p_left)].max
        [gate, gate + [half(n_channel, n_right), half(p_channel, p_right)].max]
      end
      alone = lambda do |left, channel, left_column, right_column|
        gate = left + half(channel, left_column)
        [gate, gate + half(channel, right_column)]
      end

      # columns, left to right: output inverter and NAND, stack, footer and CLK delay
      x_out = 0.26
      g_on, x_vss = pair.call(x_out, nmos(w[:on]), top_pmos(w[:op]), n_x, p_x, n_vss, p_vdd)
      # NN has no contact, so MNN1 follows MNN2 at poly spacing; the pmos above keeps
      # its KG column, and the CLKD gate steps right on track 1
      g_nn2 = x_vss + [half(nmos(w[:nn2]), n_vss), half(top_pmos(w[:np2]), p_vdd)].max
      x_kgp = g_nn2 + half(top_pmos(w[:np2]), p_kg)
      g_np1, x_vdd2 = alone.call(x_kgp, top_pmos(w[:np1]), p_kg, p_vdd2)
      g_nn1 = g_nn2 + 0.31
      x_kg = g_nn1 + half(nmos(w[:nn1]), n_kg)
      stack = (0..fanin).map { |k| x_kg + BREAK + PITCH * k }
      g_ft, x_rvss = alone.call(stack.last, nmos(w[:ft]), n_stack, n_rvss)
      g_dn1, x_clkb = pair.call(x_rvss, nmos(w[:dn1]), pmos(w[:dp1]), n_rvss, p_rvdd, n_clkb, p_clkb)
      x_lvss = x_clkb + PITCH
      g_dn2, x_clkd = pair.call(x_lvss, nmos(w[:dn2]), pmos(w[:dp2]), n_lvss, p_lvdd, n_clkd, p_clkd)

      # pmos over the stack: MK1, MK2 and MPRE around the DYN and VDD columns
      if keeper
        g_k1, x_dyn = alone.call(x_vdd2, pmos(w[:k1]), p_vdd2, p_dyn)
      else
        x_dyn = x_vdd2 + 0.57
      end
      g_k2, x_vdd3 = alone.call(x_dyn, pmos(w[:k2]), p_dyn, p_vdd3)
      g_pre, x_pre = alone.call(x_vdd3, pmos(w[:pre]), p_vdd3, p_pre)

      width = ((x_clkd + 0.255) / SITE).ceil * SITE
      layout = Epidom.new_layout
      c = Cell.new(layout, name, width)
      c.frame

      # nmos diffusion
      c.diffusion(x_out, *n_x)
      c.channel(x_out, x_vss, *nmos(w[:on]))
      c.diffusion(x_vss, *n_vss)
      c.channel(x_vss, g_nn2 + 0.155, *nmos(w[:nn2]))
      c.channel(g_nn2 + 0.155, x_kg, *nmos(w[:nn1]))
      c.diffusion(x_kg, *n_kg)
      stack.each { |x| c.diffusion(x, *n_stack) }
      c.channel(stack.first, stack.last, *nmos(w[:pd]))
      c.channel(stack.last, x_rvss, *nmos(w[:ft]))
      c.diffusion(x_rvss, *n_rvss)
      c.channel(x_rvss, x_clkb, *nmos(w[:dn1]))
      c.diffusion(x_clkb, *n_clkb)
      c.diffusion(x_lvss, *n_lvss)
      c.channel(x_lvss, x_clkd, *nmos(w[:dn2]))
      c.diffusion(x_clkd, *n_clkd)

      # pmos diffusion; the NAND pull-ups hang from the top so that DYN passes under them
      c.diffusion(x_out, *p_x)
      c.channel(x_out, x_vss, *top_pmos(w[:op]))
      c.diffusion(x_vss, *p_vdd)
      c.channel(x_vss, x_kgp, *top_pmos(w[:np2]))
      c.diffusion(x_kgp, *p_kg)
      c.channel(x_kgp, x_vdd2, *top_pmos(w[:np1]))
      c.diffusion(x_vdd2, *p_vdd2)
      c.channel(x_vdd2, x_dyn, *pmos(w[:k1])) if keeper
      c.diffusion(x_dyn, *p_dyn)
      c.channel(x_dyn, x_vdd3, *pmos(w[:k2]))
      c.diffusion(x_vdd3, *p_vdd3)
      c.channel(x_vdd3, x_pre, *pmos(w[:pre]))
      c.diffusion(x_pre, *p_pre)
      c.diffusion(x_rvss, *p_rvdd)
      c.channel(x_rvss, x_clkb, *pmos(w[:dp1]))
      c.diffusion(x_clkb, *p_clkb)
      c.diffusion(x_lvss, *p_lvdd)
      c.channel(x_lvss, x_clkd, *pmos(w[:dp2]))
      c.diffusion(x_clkd, *p_clkd)

      # gates shared by nmos and pmos
      gate_bottom = N_BOTTOM - 0.18
      [g_on, g_nn2].each { |g| c.gate(g, 0.13, gate_bottom, P_TOP + 0.18) }
      c.gate(g_nn1, 0.13, gate_bottom, TRACK1)
      c.gate(g_np1, 0.13, TRACK1, P_TOP + 0.18)
      c.gate(g_dn1, 0.13, gate_bottom, P_BOTTOM + w[:dp1] + 0.18)
      c.gate(g_dn2, 0.13, gate_bottom, P_BOTTOM + w[:dp2] + 0.18)
      c.gate(g_ft, 0.13, gate_bottom, TRACK3)

      # DYN: MON and MNN2 gates joined above the nmos by a plate as tall as the
      # contact head over the VSS column, which leaves no poly notch beside the head
      bar = [n_x[1], n_vss[1]].max + 0.07
      c.box(:gatpoly, g_on - 0.065, bar, g_nn2 + 0.065, bar + 0.30)
      dyn_pad = bar + 0.15
      c.poly_contact(x_vss, dyn_pad)
      c.m1(x_vss - 0.13, TOP_ROW - LINE, x_vss + 0.13, dyn_pad + LINE)

      # stack: FOOT on the lower row, DYN on the upper row, inputs pinned below
      stack.each_with_index do |x, k|
        c.cont(x, k.even? ? FOOT_ROW : TOP_ROW)
      end
      c.hline(stack.first - 0.13, stack.last + 0.13, FOOT_ROW)
      c.hline(x_vss - 0.13, stack[-2] + 0.13, TOP_ROW)
      fanin.times do |i|
        g = stack[i] + 0.255
        c.gate(g, 0.13, 0.33, N_BOTTOM + w[:pd] + 0.18)
        c.poly_contact(g, BOTTOM)
        c.pin("A#{i}", g - 0.16, 0.40, g + 0.16, 0.69)
      end

      # X: output column and pin
      y = LOW
      while y + 0.15 <= n_x[1] + 1e-9
        c.cont(x_out, y)
        y += 0.34
      end
      y = P_ROW2
      while y - 0.15 >= p_x[0] - 1e-9
        c.cont(x_out, y)
        y -= 0.37
      end
      c.pin("X", x_out - LINE, LOW - 0.13, x_out + LINE, P_ROW2 + 0.13)

      # VSS and VDD columns
      [x_vss, x_rvss, x_lvss].each do |x|
        c.cont(x, LOW)
        c.vline(x, 0.0, LOW + 0.13)
      end
      [2.80, P_ROW2].each { |y| c.cont(x_vss, y) }
      c.vline(x_vss, 2.67, HEIGHT)
      [[x_vdd2, P_ROW2], [x_vdd3, P_ROW2], [x_lvss, P_ROW]].each do |x, y|
        c.cont(x, y)
        c.m1(x - 0.13, y - LINE, x + 0.13, y + LINE)
        c.vline(x, y - LINE, HEIGHT)
      end
      # a raised contact with no wide pad, which leaves room for the CLKB jumper pad on
      # its right and keeps the line's end clear of the CLK pin
      c.cont(x_rvss, P_ROW + 0.03)
      c.vline(x_rvss, P_ROW - 0.10, HEIGHT)

      # KG: nmos contact along the low row to a Metal2 jumper beside the pmos KG column;
      # the jumper is just right of the column to keep the 0.96 um Metal2 track free
      kg_jumper = x_kgp + 0.07
      c.cont(x_kg, LOW)
      c.cont(x_kgp, P_ROW2)
      c.hline(x_kgp, x_kg + 0.13, LOW)
      c.jumper(kg_jumper, [LOW, :h], [TRACK2, :h], [P_ROW2, :v])
      c.m1(x_kgp - 0.145, P_ROW2 - 0.105, x_kgp + 0.145, P_ROW2 + 0.21)
      k2_pad = g_k2 - 0.085
      c.gate(g_k2, 0.13, TRACK2, P_BOTTOM + w[:k2] + 0.18)
      c.poly_contact(k2_pad, TRACK2)
      c.hline(x_kgp, k2_pad + 0.13, TRACK2)

      # DYN up to the pmos drains, through a jumper left of the stack where no FOOT line
      # runs below, with 0.22 um of Metal2 space to the KG jumper
      dyn_jumper = kg_jumper + 0.42
      c.jumper(dyn_jumper, [TOP_ROW, :h], [P_ROW, :h])
      c.cont(x_dyn, P_ROW)
      c.cont(x_pre, P_ROW)
      c.hline(dyn_jumper, x_pre + 0.13, P_ROW)

      # MK1 gate from X on track 3
      if keeper
        k1_pad = g_k1 - 0.085
        c.gate(g_k1, 0.13, TRACK3, P_BOTTOM + w[:k1] + 0.18)
        c.poly_contact(k1_pad, TRACK3)
        c.hline(x_out, k1_pad + 0.13, TRACK3)
      end

      # CLK on track 3: MPRE, MFT and MDN1/MDP1 gates
      pre_pad = g_pre + 0.085
      c.gate(g_pre, 0.13, TRACK3, P_BOTTOM + w[:pre] + 0.18)
      c.poly_contact(pre_pad, TRACK3)
      c.poly_contact(g_ft, TRACK3)
      c.poly_contact(g_dn1, TRACK3)
      c.pin("CLK", pre_pad - 0.13, TRACK3 - LINE, g_dn1 + 0.13, TRACK3 + LINE)

      # CLKB from MDN1 and MDP1 through a jumper to the MDN2/MDP2 gate on track 2; the
      # jumper moves onto the nearest Metal2 track as far as its pads allow, so that it
      # blocks one track
      track = (x_clkb / METAL2_PITCH).round * METAL2_PITCH
      clkb_jumper = track.clamp(x_clkb - 0.125, x_clkb + 0.05)
      c.cont(x_clkb, LOW)
      c.cont(x_clkb, P_ROW)
      c.jumper(clkb_jumper, [LOW, :v], [TRACK2, :h], [P_ROW, :h])
      c.m1(x_clkb - 0.105, 0.56, x_clkb + 0.105, LOW + 0.145)
      c.m1(x_clkb - 0.145, P_ROW - 0.105, x_clkb + 0.145, P_ROW + 0.215)
      # the contact sits well left of the gate to keep its Metal1 clear of the CLKD column
      dn2_pad = g_dn2 - 0.135
      c.poly_contact(dn2_pad, TRACK2)
      c.hline(clkb_jumper, dn2_pad + 0.13, TRACK2)

      # CLKD from the right-hand column along track 1 to the MNN1/MNP1 gate
      c.cont(x_clkd, LOW)
      c.cont(x_clkd, P_ROW)
      c.vline(x_clkd, LOW - 0.13, P_ROW + 0.13)
      nn1_pad = (g_nn1 + g_np1) / 2
      c.poly_contact(nn1_pad, TRACK1)
      c.hline(nn1_pad - 0.13, x_clkd, TRACK1)

      layout.write(out)
      width
    end
  end
end
