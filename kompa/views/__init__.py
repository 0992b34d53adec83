"""Views generated from the cell descriptions: CDL, LEF, Liberty, Verilog, datasheets."""
