* board levels
.param refn_level=1.968 refp_level=2.032
.param hi={vlogic}

* trim references behind the board's resistance
.subckt references refn refp
vrefn refn_src 0 {refn_level}
rrefn refn_src refn 50
vrefp refp_src 0 {refp_level}
rrefp refp_src refp 50
.ends references
