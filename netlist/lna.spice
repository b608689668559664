* Reconfigurable 2.4 GHz LNA
.subckt lna rfin rfout en1 st1 fn1 en2 st2 fn2 ibias vdd vss

* input and degeneration inductors
* LS at 1.25 nH raises gm.LS/Cgs, so the input loop loses less of its resistance
* when branches turn off, and the LG-LP step keeps its window at ss_hot with every
* block extracted. LG gives back the 0.15 nH to keep the input resonance.
XLG rfin lgx ind_q10 l=5.75n
XLS src vss ind_q10 l=1.25n

* drain tank
* 6 nH with C1 of the output divider centres the output match at 2.44 GHz on the extracted core
XLD vdd drain ind_q10 l=6n

* gate resistance estimate, kept here because the macro's extraction carries capacitance only
* hand sum from the PDK's sheet and contact values: each 3 um finger is 80 ohm (a twelfth of
* 964 ohm of poly) plus its two ends in parallel, each 145 ohm (53 of poly neck and bar, 84 for
* two licons, 8 of li1 and mcons), so 153 ohm a finger and 0.96 ohm for 160; the gate rings and
* their via stacks add 0.07 ohm and the met3 gate bus, fed at the array centre, 0.36 ohm; the
* macro's lg lane adds 0.12 ohm and its gate line with 40 via3 cuts 0.16 ohm (make ladder)
* It sits at the LG port because the gate line has no shunt of note between CIN and the gate,
* only RB's 5 kohm and a few femtofarads.
R2 lgx lg 1.66

Xmacro lg src drain rfout en1 st1 fn1 en2 st2 fn2 ibias vdd vss lna_macro
.ends lna
