# klayout -zz -rd cell=epidom_or8_hs_1 -rd fanin=8 -rd drive=1 -rd out=build/gds/epidom_or8_hs_1.gds -r layout/or_hs.rb

load File.join(File.dirname(__FILE__), "nand_keeper.rb")

# device widths in um, as in cells/epidom_or8_hs_1.spice; k2 is the keeper MK
WIDTHS = {
  pre: 0.60, pd: 0.74, ft: 0.35,
  dp1: 0.45, dn1: 0.30, dp2: 0.45, dn2: 0.30,
  np1: 0.30, np2: 0.30, nn1: 0.30, nn2: 0.30,
  op: 1.04, on: 0.50,
  k2: 0.31
}.freeze

fanin = Integer($fanin.to_s, 10, exception: false)
raise "fan-in must be even and at least 4, got #{$fanin.inspect}" if fanin.nil? || fanin < 4 || fanin.odd?
drive = Integer($drive.to_s, 10, exception: false)
raise "only drive 1 is drawn, got #{$drive.inspect}" unless drive == 1
name = $cell.to_s
raise "cell #{name.inspect} is not epidom_or#{fanin}_hs_#{drive}" unless name == "epidom_or#{fanin}_hs_#{drive}"
raise "no output file given (-rd out=PATH)" if $out.to_s.empty?

Epidom::NandKeeper.draw(name, fanin, WIDTHS, $out, keeper: false)
