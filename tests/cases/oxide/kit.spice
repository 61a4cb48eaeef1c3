* resistive stand-ins for the kit's devices, enough for checks that read node voltages only
.subckt sg13_lv_nmos d g s b w=1u l=1u
rds d s 1meg
rgs g s 1meg
rgb g b 1meg
.ends sg13_lv_nmos
.subckt sg13_hv_nmos d g s b w=1u l=1u
rds d s 1meg
.ends sg13_hv_nmos
.subckt npn13g2 c b e sub Nx=1
rce c e 1meg
rbe b e 1meg
.ends npn13g2
