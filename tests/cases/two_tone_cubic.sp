Memoryless cubic driven by two tones on the two_tone bench grid

* Two equal tones at 2.43 and 2.45 GHz from 50 ohm
vtone1 source tone_mid dc 0 sin(0 0 2.43g)
vtone2 tone_mid 0 dc 0 sin(0 0 2.45g)
rsrc source rfin 50
rin rfin 0 1meg

* y = 2 x - 8 x^3 of the open-circuit source voltage
bcubic rfout 0 v = 2*v(source) - 8*v(source)*v(source)*v(source)
rload rfout 0 50

.control
set num_threads=1
save v(source) v(rfout)
set wr_singlescale
set wr_vecnames
set polydegree = 3
option numdgt=15
option reltol=1e-4

foreach code 100100 110110
  foreach level 30 24
    setplot const
    let tone_amplitude = 2*sqrt(2*50*1e-3*10^(-$level/10))
    alter @vtone1[sin] = [ 0 $&tone_amplitude 2.43g ]
    alter @vtone2[sin] = [ 0 $&tone_amplitude 2.45g ]
    destroy all
    tran 12.5p 140n 39n 12.5p
    set run = $curplot
    setplot new
    let time = 40n + vector(8000)*12.5p
    setscale time
    let source = interpolate({$run}.v(source))
    let rfout = interpolate({$run}.v(rfout))
    wrdata two_tone_{$code}_minus{$level}dbm_source.txt source
    wrdata two_tone_{$code}_minus{$level}dbm_rfout.txt rfout
  end
end
.endc

.end
