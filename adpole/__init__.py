"""Variational clock-net models behind the sky130_fd_sc_hd lpflow clock cells."""
