.subckt otp_iso bl blb sbl sblb iso isob vwell vss
* bl side
xnbl bl iso sbl vss sg13_hv_nmos w=1u l=0.45u   ; carries sbl below the pmos threshold floor
xpbl bl isob sbl vwell sg13_hv_pmos w=2u l=0.45u   ; hv, since bl reaches vbl in program mode

* blb side
xnblb blb iso sblb vss sg13_hv_nmos w=1u l=0.45u
xpblb blb isob sblb vwell sg13_hv_pmos w=2u l=0.45u
.ends
