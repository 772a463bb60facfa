* the output filter as a load: its input network and its bias current
* For benches that read OUTP, OUTN or VALID alone. The filter touches OUTP and OUTN only through its
* 2.85 MOhm input resistors, whose far ends are the integrator's summing nodes: a virtual ground that
* carries no difference, so here they meet at one node. Its bias input is a PMOS diode as in ofilt,
* so that the bias block's sink stays in saturation. A tone deck at tt (25 dB, 50 nA pp from the
* start, scratch runs) read 81.180 mV on OUTP - OUTN over 120-160 us with this load (50 ns steps) and
* 81.173 mV with the whole filter in place (100 ns steps).
xrfp OUTP filtersum 0 rhigh w=0.5u l=87.5u b=9
xrfn OUTN filtersum 0 rhigh w=0.5u l=87.5u b=9
xlfb ib_flt ib_flt VDDA VDDA sg13_hv_pmos w=8u l=2u ng=2
