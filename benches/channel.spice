* Channel fixture on the transistors
.include ../cells/ortblend.spice
.include fixture.spice
.include codes.spice
