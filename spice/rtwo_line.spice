* Ring line: one tap gap of four RLC sections per conductor, odd-mode model

* Per section: R11 and L11 in each conductor, L12 as K = 0.10, C11 to vssa,
* C12 across. line_c and line_r come from the corner (defaults 1.0 in the deck).
.subckt rtwo_line ap an bp bn vssa
ra1 ap ra1 {0.687*line_r} tc1=3.0e-3
la1 ra1 a1 486p
rb1 an rb1 {0.687*line_r} tc1=3.0e-3
lb1 rb1 b1 486p
k1 la1 lb1 0.10
ca1 a1 vssa {52.1f*line_c}
cb1 b1 vssa {52.1f*line_c}
cm1 a1 b1 {5.2f*line_c}

ra2 a1 ra2 {0.687*line_r} tc1=3.0e-3
la2 ra2 a2 486p
rb2 b1 rb2 {0.687*line_r} tc1=3.0e-3
lb2 rb2 b2 486p
k2 la2 lb2 0.10
ca2 a2 vssa {52.1f*line_c}
cb2 b2 vssa {52.1f*line_c}
cm2 a2 b2 {5.2f*line_c}

ra3 a2 ra3 {0.687*line_r} tc1=3.0e-3
la3 ra3 a3 486p
rb3 b2 rb3 {0.687*line_r} tc1=3.0e-3
lb3 rb3 b3 486p
k3 la3 lb3 0.10
ca3 a3 vssa {52.1f*line_c}
cb3 b3 vssa {52.1f*line_c}
cm3 a3 b3 {5.2f*line_c}

ra4 a3 ra4 {0.687*line_r} tc1=3.0e-3
la4 ra4 bp 486p
rb4 b3 rb4 {0.687*line_r} tc1=3.0e-3
lb4 rb4 bn 486p
k4 la4 lb4 0.10
ca4 bp vssa {52.1f*line_c}
cb4 bn vssa {52.1f*line_c}
cm4 bp bn {5.2f*line_c}
.ends rtwo_line

* Segment 7 with the crossing. Its excess (+20 pH, +20 fF per conductor) is
* spread over the four sections, so K falls to 48.6p/491p. The swap of the
* conductors is made in the ring's wiring.
.subckt rtwo_line_x ap an bp bn vssa
ra1 ap ra1 {0.687*line_r} tc1=3.0e-3
la1 ra1 a1 491p
rb1 an rb1 {0.687*line_r} tc1=3.0e-3
lb1 rb1 b1 491p
k1 la1 lb1 0.099
ca1 a1 vssa {57.1f*line_c}
cb1 b1 vssa {57.1f*line_c}
cm1 a1 b1 {5.2f*line_c}

ra2 a1 ra2 {0.687*line_r} tc1=3.0e-3
la2 ra2 a2 491p
rb2 b1 rb2 {0.687*line_r} tc1=3.0e-3
lb2 rb2 b2 491p
k2 la2 lb2 0.099
ca2 a2 vssa {57.1f*line_c}
cb2 b2 vssa {57.1f*line_c}
cm2 a2 b2 {5.2f*line_c}

ra3 a2 ra3 {0.687*line_r} tc1=3.0e-3
la3 ra3 a3 491p
rb3 b2 rb3 {0.687*line_r} tc1=3.0e-3
lb3 rb3 b3 491p
k3 la3 lb3 0.099
ca3 a3 vssa {57.1f*line_c}
cb3 b3 vssa {57.1f*line_c}
cm3 a3 b3 {5.2f*line_c}

ra4 a3 ra4 {0.687*line_r} tc1=3.0e-3
la4 ra4 bp 491p
rb4 b3 rb4 {0.687*line_r} tc1=3.0e-3
lb4 rb4 bn 491p
k4 la4 lb4 0.099
ca4 bp vssa {57.1f*line_c}
cb4 bn vssa {57.1f*line_c}
cm4 bp bn {5.2f*line_c}
.ends rtwo_line_x
