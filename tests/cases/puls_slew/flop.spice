* ag_ndetsaff ports in another order
.subckt ag_ndetsaff Q VDD D VSS PULS
X0 Q PULS D VSS sg13_lv_nmos w=0.5u l=0.13u pre_layout=0
.ends ag_ndetsaff
