# Kit cells of parent levels under signoff

signoff builds the netlist of a command bench from the cells it lists and the kit cells that those cells use.
flash_line and dootick are parents and are not listed, so kit cells used only there were missing, and the
first whole-converter run under signoff stopped on an unknown subcircuit (the mux2_1 and buf_2 of the edge
path).

The edge path now uses nand2 muxes and inverter buffers, cells that the listed leaf blocks already use. A
parent level must keep to such cells.
