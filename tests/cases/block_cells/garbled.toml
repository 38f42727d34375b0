[library]
cells = ["epidom_or4_fb_1", "epidom_or8_fb_1", "epidom_or16_fb_1"
