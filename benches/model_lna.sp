Whole LNA beside the model

* Whole LNA on transistors, as in the sp bench
vsupb supb 0 dc {vdd}
rsupb supb suplb 1
lsupb suplb vddb 2n
iibiasb 0 ibiasb dc 100u
ribiasb ibiasb 0 1meg
vrfb emfb 0 dc 0 ac 1
rsrcb emfb rfinb 50
rloadb rfoutb 0 50
xdut rfinb rfoutb en1 st1 fn1 en2 st2 fn2 ibiasb vddb 0 lna

* Mode pins
ven1 pen1 0 dc {vdd}
vst1 pst1 0 dc {vdd}
vfn1 pfn1 0 dc 0
ven2 pen2 0 dc {vdd}
vst2 pst2 0 dc {vdd}
vfn2 pfn2 0 dc 0
rpen1 pen1 en1 1k
rpst1 pst1 st1 1k
rpfn1 pfn1 fn1 1k
rpen2 pen2 en2 1k
rpst2 pst2 st2 1k
rpfn2 pfn2 fn2 1k

.control
set num_threads=1

set wr_singlescale
set wr_vecnames
option numdgt=12
let high = @ven1[dc]

* Whole LNA in the first form of each mode
* The codes bench holds every code's S21 within 0.1 dB of its mode's first
* form (form_s21), so the other forms are not run here.
foreach code 110110 111110 111111 111100 100100 110000 111000 100000 000000
  let code_value = $code
  alter ven1 dc = high*floor(code_value/100000)
  alter vst1 dc = high*(floor(code_value/10000) - 10*floor(code_value/100000))
  alter vfn1 dc = high*(floor(code_value/1000) - 10*floor(code_value/10000))
  alter ven2 dc = high*(floor(code_value/100) - 10*floor(code_value/1000))
  alter vst2 dc = high*(floor(code_value/10) - 10*floor(code_value/100))
  alter vfn2 dc = high*(code_value - 10*floor(code_value/10))
  ac lin 3 2.44g 4.88g
  wrdata model_lna_{$code}.txt v(rfinb) v(rfoutb)
  destroy all
end
.endc

.end
