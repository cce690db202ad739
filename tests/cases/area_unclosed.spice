.subckt top in out vss
xres in out vss rppd w=0.5u l=20u b=0
