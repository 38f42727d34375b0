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

name, fanin = Epidom::NandKeeper.arguments("hs")

Epidom::NandKeeper.draw(name, fanin, WIDTHS, $out, keeper: false)
