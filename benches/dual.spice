* Two-axis fixture on the transistors
.include ../cells/ortblend_xy.spice
.include fixture_xy.spice
.include codes_xy.spice
