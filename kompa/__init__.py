"""KOMPA: a SKY130 standard-cell library and tiled compare/parity macro, built in Python."""
