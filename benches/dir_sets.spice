* Direction check stimuli: a sense driver with its line, and phase sets

* sense driver of the phase buffer (40/14 um on vsw) and the equal-length wire
.subckt phw a y vsw vssa
xp y a vsw vsw sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9
xn y a vssa vssa sky130_fd_pr__nfet_01v8 W=14 L=0.15 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74
c1 y 0 0.24p
r1 y w 160
c2 w 0 0.24p
.ends

* one phase set: ph(k) = square wave at f, lagging ph0 by lag(k) periods, held low once ready is high
.subckt set ready ph0 ph2 ph4 vsw vssa f=2e9 l2=0.125 l4=0.25
.param per={1/f} vh={vdd}
vq0 q0 0 pulse(0 {vh} {0.5*per} 20p 20p {0.5*per-20p} {per})
vq2 q2 0 pulse(0 {vh} {0.5*per + l2*per} 20p 20p {0.5*per-20p} {per})
vq4 q4 0 pulse(0 {vh} {0.5*per + l4*per} 20p 20p {0.5*per-20p} {per})
bd0 d0 0 v = {vh} - v(q0) / (1 + exp((v(ready) - {vh/2}) * 40))
bd2 d2 0 v = {vh} - v(q2) / (1 + exp((v(ready) - {vh/2}) * 40))
bd4 d4 0 v = {vh} - v(q4) / (1 + exp((v(ready) - {vh/2}) * 40))
x0 d0 ph0 vsw vssa phw
x2 d2 ph2 vsw vssa phw
x4 d4 ph4 vsw vssa phw
.ends

* one forward set whose lines start with the enable the check itself drives
* (sense_en), through the sense driver of the macro (rtwo_sense) and its
* line, so the first pulse of each line is cut short when en comes in its
* high half; ofs shifts the phases against the enable, in periods
.subckt gset en ph0 ph2 ph4 vsw vssa f=2e9 ofs=0
.param per={1/f} vh={vdd} t0={(0.5 + ofs)*per}
* mid is the buffer's inverted phase: low while the phase is high
vm0 m0 0 pulse({vh} 0 {t0} 20p 20p {0.5*per-20p} {per})
vm2 m2 0 pulse({vh} 0 {t0 + 0.125*per} 20p 20p {0.5*per-20p} {per})
vm4 m4 0 pulse({vh} 0 {t0 + 0.25*per} 20p 20p {0.5*per-20p} {per})
xs0 m0 en y0 vsw vssa rtwo_sense
xs2 m2 en y2 vsw vssa rtwo_sense
xs4 m4 en y4 vsw vssa rtwo_sense
c0 y0 0 0.24p
r0 y0 ph0 160
c0f ph0 0 0.24p
c2 y2 0 0.24p
r2 y2 ph2 160
c2f ph2 0 0.24p
c4 y4 0 0.24p
r4 y4 ph4 160
c4f ph4 0 0.24p
.ends
