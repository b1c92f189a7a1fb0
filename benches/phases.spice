* bench phase generator: 1 ns edges, 50 ohm sources into kit buffers
* tp1 and tp2 stretch p1 and p2 for the step benches; the defaults give T = 390.625 ns.
* p1 and p1d start high, so the operating point has the comparators precharged rather than
* balanced in evaluation, where a metastable latch stopped ngspice at the first step.
* shift starts the sequence that far into its run (a delay of minus shift, which ngspice's pulse
* reads periodically), so that a segment of a long run can start at its own time; 0 elsewhere.
.subckt bench_phases p1 p1d p2 p2d p2r vddd vss params: tp1=170n tp2=214.625n shift=0
Vp1  s1  vss pulse({vddd} 0 {tp1-shift}        1n 1n {tp2+5n}        {tp1+tp2+6n})
Vp1d s1d vss pulse({vddd} 0 {tp1+1.5n-shift}   1n 1n {tp2+3.5n}      {tp1+tp2+6n})
Vp2  s2  vss pulse(0 {vddd} {tp1+3n-shift}    1n 1n {tp2-1n}        {tp1+tp2+6n})
Vp2d s2d vss pulse(0 {vddd} {tp1+3n-shift}    1n 1n {tp2+0.5n}      {tp1+tp2+6n})
Vp2r s2r vss pulse(0 {vddd} {tp1+43n-shift}   1n 1n {tp2-41n}       {tp1+tp2+6n})
R1  s1  r1  50
R1d s1d r1d 50
R2  s2  r2  50
R2d s2d r2d 50
R2r s2r r2r 50
Xb1  p1  r1  vddd vss sg13g2_buf_2
Xb1d p1d r1d vddd vss sg13g2_buf_2
Xb2  p2  r2  vddd vss sg13g2_buf_2
Xb2d p2d r2d vddd vss sg13g2_buf_2
Xb2r p2r r2r vddd vss sg13g2_buf_2
.ends bench_phases
