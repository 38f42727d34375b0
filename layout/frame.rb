module Epidom
  HEIGHT = 3.78
  SITE = 0.48
  DBU = 0.001

  LAYERS = {
    activ: [1, 0], gatpoly: [5, 0], cont: [6, 0], metal1: [8, 0], metal1_pin: [8, 2],
    metal1_label: [8, 25], psd: [14, 0], nwell: [31, 0], boundary: [189, 4],
    via1: [19, 0], metal2: [10, 0]
  }

  CONT = 0.16
  POLY_ENCLOSURE = 0.07
  LINE = 0.08

  class Cell
    def initialize(layout, name, width)
      @cell = layout.create_cell(name)
      @width = width
      @index = {}
      LAYERS.each { |key, (layer, datatype)| @index[key] = layout.layer(layer, datatype) }
    end

    def box(layer, x1, y1, x2, y2)
      xa, xb = [x1, x2].minmax
      ya, yb = [y1, y2].minmax
      @cell.shapes(@index[layer]).insert(RBA::DBox.new(xa, ya, xb, yb))
    end

    def text(layer, name, x, y)
      @cell.shapes(@index[layer]).insert(RBA::DText.new(name, RBA::DTrans.new(RBA::DVector.new(x, y))))
    end

    def cont(x, y)
      half = CONT / 2
      box(:cont, x - half, y - half, x + half, y + half)
    end

    # contact on GatPoly with its poly head; the Metal1 is drawn by the caller
    def poly_contact(x, y)
      cont(x, y)
      head = CONT / 2 + POLY_ENCLOSURE
      box(:gatpoly, x - head, y - head, x + head, y + head)
    end

    # device helpers; x and y are centres or edges in um as named
    def diffusion(x, y0, y1)
      box(:activ, x - 0.15, y0, x + 0.15, y1)
    end

    def channel(xa, xb, y0, y1)
      box(:activ, xa, y0, xb, y1)
    end

    def gate(x, length, y0, y1)
      box(:gatpoly, x - length / 2, y0, x + length / 2, y1)
    end

    def m1(x1, y1, x2, y2)
      box(:metal1, x1, y1, x2, y2)
    end

    # Metal1 lines of minimum width
    def hline(x1, x2, y)
      m1(x1, y - LINE, x2, y + LINE)
    end

    def vline(x, y1, y2)
      m1(x - LINE, y1, x + LINE, y2)
    end

    # vertical Metal2 jumper through Via1 at each height; a pad is tall (:v) or wide (:h)
    def jumper(x, *stops)
      stops.each do |y, shape|
        box(:via1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        half_x, half_y = shape == :h ? [0.145, 0.105] : [0.105, 0.145]
        box(:metal1, x - half_x, y - half_y, x + half_x, y + half_y)
      end
      heights = stops.map(&:first)
      box(:metal2, x - 0.10, heights.min - 0.145, x + 0.10, heights.max + 0.145)
    end

    def pin(name, x1, y1, x2, y2)
      box(:metal1, x1, y1, x2, y2)
      box(:metal1_pin, x1, y1, x2, y2)
      text(:metal1_label, name, (x1 + x2) / 2, (y1 + y2) / 2)
    end

    # rails, wells, taps and implants as in the kit's row cells
    def frame
      box(:boundary, 0, 0, @width, HEIGHT)
      box(:metal1, 0, -0.22, @width, 0.22)
      box(:metal1, 0, 3.56, @width, 4.00)
      box(:metal1_pin, 0, -0.22, @width, 0.22)
      box(:metal1_pin, 0, 3.56, @width, 4.00)
      text(:metal1_label, "VSS", @width / 2, 0)
      text(:metal1_label, "VDD", @width / 2, HEIGHT)
      box(:nwell, -0.24, 1.75, @width + 0.24, 4.17)
      box(:psd, -0.07, -0.18, @width + 0.07, 0.18)
      box(:psd, -0.07, 1.76, @width + 0.07, 3.60)
      box(:activ, 0, -0.15, @width, 0.15)
      box(:activ, 0, 3.63, @width, 3.93)
      count = ((@width - 0.16) / 0.48).floor + 1
      start = (@width - (count - 1) * 0.48) / 2
      count.times do |i|
        cont(start + i * 0.48, 0)
        cont(start + i * 0.48, 3.78)
      end
    end
  end

  def self.new_layout
    layout = RBA::Layout.new
    layout.dbu = DBU
    layout
  end
end
