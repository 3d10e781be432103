* REF for the loop decks

* Edges up to the releasing one (release_edge) come every period from
* ref_start, and the later ones ref_shift later, so the first DIV edge after
* the release lands where the run wants it. The late train starts after the
* release, so runs with another shift take the same time steps up to it. The
* source switches trains while both are low, then drives the pins through a
* kit inverter pair.
vref_supply vdd_ref 0 {vdd}
vref_early ref_early 0 pulse(0 {vdd} {ref_start} 50p 50p 3.95n {period})
vref_late ref_late 0 pulse(0 {vdd} {ref_start + (release_edge + 1)*period + ref_shift} 50p 50p 3.95n {period})
bref_source ref_source 0 V = time < {ref_start + release_edge*period + 6n} ? v(ref_early) : v(ref_late)
xref_p1 ref_mid ref_source vdd_ref vdd_ref sg13_lv_pmos w=4u l=0.13u ng=2 m=1
xref_n1 ref_mid ref_source 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xref_p2 ref ref_mid vdd_ref vdd_ref sg13_lv_pmos w=8u l=0.13u ng=4 m=1
xref_n2 ref ref_mid 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1
