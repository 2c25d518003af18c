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
* (sense_en), through the macro's own sense path: for each line the phase
* buffer and the buffer of the opposite phase (rtwo_buf, their gates closed)
* and the sense driver's latch (rtwo_sense) with its line, so the first pulse
* of each line may be cut short when en comes in its high half; ofs shifts
* the phases against the enable, in periods. The buffers' release flops are
* cleared while pwr_on is low, as in the macro (tied high, they kept whatever
* state the operating point gave them)
.subckt gset en ph0 ph2 ph4 pwr_on vsw vssa f=2e9 ofs=0
.param per={1/f} vh={vdd} t0={(0.5 + ofs)*per}
* square waves into the buffers, high while the set's phase is high, and
* their opposites
vq0 q0 0 pulse(0 {vh} {t0} 20p 20p {0.5*per-20p} {per})
vq2 q2 0 pulse(0 {vh} {t0 + 0.125*per} 20p 20p {0.5*per-20p} {per})
vq4 q4 0 pulse(0 {vh} {t0 + 0.25*per} 20p 20p {0.5*per-20p} {per})
vr0 r0 0 pulse({vh} 0 {t0} 20p 20p {0.5*per-20p} {per})
vr2 r2 0 pulse({vh} 0 {t0 + 0.125*per} 20p 20p {0.5*per-20p} {per})
vr4 r4 0 pulse({vh} 0 {t0 + 0.25*per} 20p 20p {0.5*per-20p} {per})
xb0 q0 o0 s0 en n0 m0 vssa od0 pwr_on vsw vsw vssa rtwo_buf
xb8 r0 o8 s8 en m0 n0 vssa od8 pwr_on vsw vsw vssa rtwo_buf
xb2 q2 o2 s2 en n2 m2 vssa od2 pwr_on vsw vsw vssa rtwo_buf
xb10 r2 o10 s10 en m2 n2 vssa od10 pwr_on vsw vsw vssa rtwo_buf
xb4 q4 o4 s4 en n4 m4 vssa od4 pwr_on vsw vsw vssa rtwo_buf
xb12 r4 o12 s12 en m4 n4 vssa od12 pwr_on vsw vsw vssa rtwo_buf
xs0 s0 s8 en y0 vsw vssa rtwo_sense
xs2 s2 s10 en y2 vsw vssa rtwo_sense
xs4 s4 s12 en y4 vsw vssa rtwo_sense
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
