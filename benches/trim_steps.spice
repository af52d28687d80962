HAZEL trim array alone: effective feedback capacitance at every code, 10 kHz
.param vdd = 1.8
.param cf0_cells = 80
.csparam cf0_cells = {cf0_cells}
.csparam supply = {vdd}
* KLU: faster on the extracted blocks' parasitics, and it finds the operating
* point of mismatch samples where Sparse 1.3 fell back to a transient
.option klu

Vdd vdd 0 {vdd}

* The charge amplifier holds the summing nodes near vcm. Its virtual ground is
* stood in by 1 kohm to 0.9 V, and the current through it is the feedback current.
Vina ina_src 0 0.9
Rina ina_src ina 1k
Vinb inb_src 0 0.9
Rinb inb_src inb 1k

* CSA outputs in antiphase through 1 kohm, loaded by the gain stage's C1
Vouta outa_src 0 DC 0.9 AC 1
Routa outa_src outa 1k
Voutb outb_src 0 DC 0.9 AC 1 180
Routb outb_src outb 1k
Cc1a outa 0 5.2p
Cc1b outb 0 5.2p

* static trim code through 1 kohm a pin, set by the loop below
Vt0 t0_src 0 0
Vt1 t1_src 0 0
Vt2 t2_src 0 0
Vt3 t3_src 0 0
Vt4 t4_src 0 0
Vt5 t5_src 0 0
Vt6 t6_src 0 0
Rt0 t0_src t0 1k
Rt1 t1_src t1 1k
Rt2 t2_src t2 1k
Rt3 t3_src t3 1k
Rt4 t4_src t4 1k
Rt5 t5_src t5 1k
Rt6 t6_src t6 1k

XDUT vdd 0 ina outa inb outb t0 t1 t2 t3 t4 t5 t6 hazel_trimcap

.control
set num_threads=1
* every code in turn, one AC point each, a row each in trim_steps.dat
set appendwrite
foreach b6 0 1
 foreach b5 0 1
  foreach b4 0 1
   foreach b3 0 1
    foreach b2 0 1
     foreach b1 0 1
      foreach b0 0 1
       alter vt0 dc = $b0 * supply
       alter vt1 dc = $b1 * supply
       alter vt2 dc = $b2 * supply
       alter vt3 dc = $b3 * supply
       alter vt4 dc = $b4 * supply
       alter vt5 dc = $b5 * supply
       alter vt6 dc = $b6 * supply
       ac lin 1 10k 10k
       let code = 64*$b6 + 32*$b5 + 16*$b4 + 8*$b3 + 4*$b2 + 2*$b1 + $b0
       let ca = imag(v(ina)/1k/(v(outa) - v(ina)))/(2*pi*real(frequency))
       let cb = imag(v(inb)/1k/(v(outb) - v(inb)))/(2*pi*real(frequency))
       let cf0 = cf0_cells
       wrdata trim_steps.dat code ca cb cf0
       destroy
      end
     end
    end
   end
  end
 end
end
.endc
.end
