"""prism-rails: dual-rail cells for sky130_fd_sc_hd."""
