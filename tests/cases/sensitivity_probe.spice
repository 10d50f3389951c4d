* one transistor of each shifted kind and a second special nfet, each with its own gate and drain
.subckt sensitivity_probe DN GN DP GP DS GS DT GT
X0 DN GN 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 DP GP 0 0 sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X2 DS GS 0 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
X3 DT GT 0 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
.ends
