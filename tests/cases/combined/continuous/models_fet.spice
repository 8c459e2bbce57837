.model nokit_nfet nmos level=1 vto={0.45+fet_shift}
