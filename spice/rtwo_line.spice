* Ring line: one tap gap of four RLC sections per conductor, odd-mode model

* Travelling-wave start for benches that run with uic: section s = 4 tap + j
* lags tap 0 by s x 5.625 deg. Without uic these ic values do nothing.
.param line_ic_amp=0 line_ic_vcm=0.9 line_ic_z=56 line_ic_ph=0

* Per section: R11 and L11 in each conductor, L12 as K = 0.10, C11 to vssa,
* C12 across. line_c and line_r come from the corner (defaults 1.0 in the deck).
.subckt rtwo_line ap an bp bn vssa tap=0
ra1 ap ra1 {0.687*line_r} tc1=3.0e-3
la1 ra1 a1 486p ic={line_ic_amp/line_ic_z*cos(line_ic_ph-((4*tap+1)-0.5)*0.0981747704)}
rb1 an rb1 {0.687*line_r} tc1=3.0e-3
lb1 rb1 b1 486p ic={-line_ic_amp/line_ic_z*cos(line_ic_ph-((4*tap+1)-0.5)*0.0981747704)}
k1 la1 lb1 0.10
ca1 a1 vssa {52.1f*line_c} ic={line_ic_vcm+line_ic_amp*cos(line_ic_ph-(4*tap+1)*0.0981747704)}
cb1 b1 vssa {52.1f*line_c} ic={line_ic_vcm-line_ic_amp*cos(line_ic_ph-(4*tap+1)*0.0981747704)}
cm1 a1 b1 {5.2f*line_c} ic={2*line_ic_amp*cos(line_ic_ph-(4*tap+1)*0.0981747704)}

ra2 a1 ra2 {0.687*line_r} tc1=3.0e-3
la2 ra2 a2 486p ic={line_ic_amp/line_ic_z*cos(line_ic_ph-((4*tap+2)-0.5)*0.0981747704)}
rb2 b1 rb2 {0.687*line_r} tc1=3.0e-3
lb2 rb2 b2 486p ic={-line_ic_amp/line_ic_z*cos(line_ic_ph-((4*tap+2)-0.5)*0.0981747704)}
k2 la2 lb2 0.10
ca2 a2 vssa {52.1f*line_c} ic={line_ic_vcm+line_ic_amp*cos(line_ic_ph-(4*tap+2)*0.0981747704)}
cb2 b2 vssa {52.1f*line_c} ic={line_ic_vcm-line_ic_amp*cos(line_ic_ph-(4*tap+2)*0.0981747704)}
cm2 a2 b2 {5.2f*line_c} ic={2*line_ic_amp*cos(line_ic_ph-(4*tap+2)*0.0981747704)}

ra3 a2 ra3 {0.687*line_r} tc1=3.0e-3
la3 ra3 a3 486p ic={line_ic_amp/line_ic_z*cos(line_ic_ph-((4*tap+3)-0.5)*0.0981747704)}
rb3 b2 rb3 {0.687*line_r} tc1=3.0e-3
lb3 rb3 b3 486p ic={-line_ic_amp/line_ic_z*cos(line_ic_ph-((4*tap+3)-0.5)*0.0981747704)}
k3 la3 lb3 0.10
ca3 a3 vssa {52.1f*line_c} ic={line_ic_vcm+line_ic_amp*cos(line_ic_ph-(4*tap+3)*0.0981747704)}
cb3 b3 vssa {52.1f*line_c} ic={line_ic_vcm-line_ic_amp*cos(line_ic_ph-(4*tap+3)*0.0981747704)}
cm3 a3 b3 {5.2f*line_c} ic={2*line_ic_amp*cos(line_ic_ph-(4*tap+3)*0.0981747704)}

ra4 a3 ra4 {0.687*line_r} tc1=3.0e-3
la4 ra4 bp 486p ic={line_ic_amp/line_ic_z*cos(line_ic_ph-((4*tap+4)-0.5)*0.0981747704)}
rb4 b3 rb4 {0.687*line_r} tc1=3.0e-3
lb4 rb4 bn 486p ic={-line_ic_amp/line_ic_z*cos(line_ic_ph-((4*tap+4)-0.5)*0.0981747704)}
k4 la4 lb4 0.10
ca4 bp vssa {52.1f*line_c} ic={line_ic_vcm+line_ic_amp*cos(line_ic_ph-(4*tap+4)*0.0981747704)}
cb4 bn vssa {52.1f*line_c} ic={line_ic_vcm-line_ic_amp*cos(line_ic_ph-(4*tap+4)*0.0981747704)}
cm4 bp bn {5.2f*line_c} ic={2*line_ic_amp*cos(line_ic_ph-(4*tap+4)*0.0981747704)}
.ends rtwo_line

* Segment 7 with the crossing. Its excess (+20 pH, +20 fF per conductor) is
* spread over the four sections, so K falls to 48.6p/491p. The swap of the
* conductors is made in the ring's wiring.
.subckt rtwo_line_x ap an bp bn vssa tap=0
ra1 ap ra1 {0.687*line_r} tc1=3.0e-3
la1 ra1 a1 491p ic={line_ic_amp/line_ic_z*cos(line_ic_ph-((4*tap+1)-0.5)*0.0981747704)}
rb1 an rb1 {0.687*line_r} tc1=3.0e-3
lb1 rb1 b1 491p ic={-line_ic_amp/line_ic_z*cos(line_ic_ph-((4*tap+1)-0.5)*0.0981747704)}
k1 la1 lb1 0.099
ca1 a1 vssa {57.1f*line_c} ic={line_ic_vcm+line_ic_amp*cos(line_ic_ph-(4*tap+1)*0.0981747704)}
cb1 b1 vssa {57.1f*line_c} ic={line_ic_vcm-line_ic_amp*cos(line_ic_ph-(4*tap+1)*0.0981747704)}
cm1 a1 b1 {5.2f*line_c} ic={2*line_ic_amp*cos(line_ic_ph-(4*tap+1)*0.0981747704)}

ra2 a1 ra2 {0.687*line_r} tc1=3.0e-3
la2 ra2 a2 491p ic={line_ic_amp/line_ic_z*cos(line_ic_ph-((4*tap+2)-0.5)*0.0981747704)}
rb2 b1 rb2 {0.687*line_r} tc1=3.0e-3
lb2 rb2 b2 491p ic={-line_ic_amp/line_ic_z*cos(line_ic_ph-((4*tap+2)-0.5)*0.0981747704)}
k2 la2 lb2 0.099
ca2 a2 vssa {57.1f*line_c} ic={line_ic_vcm+line_ic_amp*cos(line_ic_ph-(4*tap+2)*0.0981747704)}
cb2 b2 vssa {57.1f*line_c} ic={line_ic_vcm-line_ic_amp*cos(line_ic_ph-(4*tap+2)*0.0981747704)}
cm2 a2 b2 {5.2f*line_c} ic={2*line_ic_amp*cos(line_ic_ph-(4*tap+2)*0.0981747704)}

ra3 a2 ra3 {0.687*line_r} tc1=3.0e-3
la3 ra3 a3 491p ic={line_ic_amp/line_ic_z*cos(line_ic_ph-((4*tap+3)-0.5)*0.0981747704)}
rb3 b2 rb3 {0.687*line_r} tc1=3.0e-3
lb3 rb3 b3 491p ic={-line_ic_amp/line_ic_z*cos(line_ic_ph-((4*tap+3)-0.5)*0.0981747704)}
k3 la3 lb3 0.099
ca3 a3 vssa {57.1f*line_c} ic={line_ic_vcm+line_ic_amp*cos(line_ic_ph-(4*tap+3)*0.0981747704)}
cb3 b3 vssa {57.1f*line_c} ic={line_ic_vcm-line_ic_amp*cos(line_ic_ph-(4*tap+3)*0.0981747704)}
cm3 a3 b3 {5.2f*line_c} ic={2*line_ic_amp*cos(line_ic_ph-(4*tap+3)*0.0981747704)}

ra4 a3 ra4 {0.687*line_r} tc1=3.0e-3
la4 ra4 bp 491p ic={line_ic_amp/line_ic_z*cos(line_ic_ph-((4*tap+4)-0.5)*0.0981747704)}
rb4 b3 rb4 {0.687*line_r} tc1=3.0e-3
lb4 rb4 bn 491p ic={-line_ic_amp/line_ic_z*cos(line_ic_ph-((4*tap+4)-0.5)*0.0981747704)}
k4 la4 lb4 0.099
ca4 bp vssa {57.1f*line_c} ic={line_ic_vcm+line_ic_amp*cos(line_ic_ph-(4*tap+4)*0.0981747704)}
cb4 bn vssa {57.1f*line_c} ic={line_ic_vcm-line_ic_amp*cos(line_ic_ph-(4*tap+4)*0.0981747704)}
cm4 bp bn {5.2f*line_c} ic={2*line_ic_amp*cos(line_ic_ph-(4*tap+4)*0.0981747704)}
.ends rtwo_line_x
