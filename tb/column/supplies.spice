* ----------------------------------------------------------------------------
* supplies.spice : supplies, bias, load and idle rows of the column
* ----------------------------------------------------------------------------

* Every bench of the column includes this file after its Xdut line. Rows 1
* to 3 are idle: RS and TX off, RST on, so their FDs sit at VRST and their
* followers are cut from the column line.

* supplies and the reference current
VDD      vdd     0      {vdd}
VRST     vrst    0      {vrst}
VIB      vib     0      {vdd}
IBIAS    vib     ibias  {ibias}

* column load of the specification
CLOAD    col     0      {cload}

* idle rows
VRS1     rs1     0      0
VTX1     tx1     0      0
VRG1     rst1    0      {vdd}
VRS2     rs2     0      0
VTX2     tx2     0      0
VRG2     rst2    0      {vdd}
VRS3     rs3     0      0
VTX3     tx3     0      0
VRG3     rst3    0      {vdd}
