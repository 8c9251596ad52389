# The receive chain's IF programmable-gain amplifier (Kahsep architecture, Beyond the
# specification: the receive chain): its xschem leaf, netlisted and port-checked by the main
# Makefile's rule like the front end's leaves.
CELLS += if_pga
PORTS_if_pga := in_p in_n out_p out_n g1 g2 g3 g4 g5 g6 g7 ib en vdd vss
