* A second copy of the macro on its own supply, with PD and BOOST low and CORE and SAMPLE high
* from the start. Its initial solve lands on the conducting point from these guesses without
* help from the start-up, and it stays there, so a bench can check where its own transient ends.
vsolved_vdd solved_vdd 0 {vdd}
vsolved_low solved_low 0 0
rsolved_pd solved_low solved_pd 1k
rsolved_boost solved_low solved_boost 1k
rsolved_core solved_vdd solved_core 1k
rsolved_sample solved_vdd solved_sample 1k
xsolved solved_vdd 0 solved_pd solved_boost solved_core solved_sample solved_vbuf roval
csolved solved_vbuf 0 10p
.nodeset v(xsolved.pg)={vdd-1.1} v(xsolved.pgh)={vdd-1.1} v(xsolved.vref)=0.74 v(xsolved.xcore.n2)=1.2
.nodeset v(xsolved.xcore.n1)={vdd-0.7} v(xsolved.xcore.va)=0.72 v(xsolved.xcore.vb)=0.72
.nodeset v(solved_vbuf)=0.74
