Channel skin and dielectric branches fitted over the wrong band
================================================================

The first ladder took a flat Rdc of 3 Ω plus Rs·sqrt(f / 1 GHz) and fitted the sqrt(f) part with
five R-L cells whose corners ran from 50 MHz to 31 GHz. ``channel_gen`` reported a fit error of
18 %, and it needed Rs = 80 Ω at 1 GHz for 6 dB at 800 MHz. The lowest cell came out at 36 Ω with
115 nH, seven times the 16 nH of the line itself, and the line already lost 3.1 dB at 100 MHz.
With so little Rdc the sqrt(f) law reaches down to about 1 MHz, where a real trace still has its
DC resistance, and the relative fit was pulled by that low end. We changed the curve to
R(f) = Rdc·sqrt(1 + f / 30 MHz), which stays flat until the skin depth reaches the trace
thickness, and let the generator set Rdc for the loss. The fit error fell to 6.7 % with four cells
and is 7.5 % with the three cells we kept.

The first dielectric branches, at 1 GHz and 10 GHz and fitted from 100 MHz to 20 GHz, missed a
constant loss tangent by 35 % between 300 MHz and 10 GHz (``channel_gen`` output). The fit band
reached far past the top corner, where a G-C branch can only saturate. Corners at 500 MHz and
8 GHz fitted from 200 MHz to 12 GHz bring the error to 12 %.
