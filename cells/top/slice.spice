* Orgalow controller data slice: one DQ with its strobe pair, write and read paths

.subckt orgalow_slice VDD_TXDQ VDDQ_TXDQ VDD_TXDQS VDDQ_TXDQS VDD_RXDQ VDD_RXDQS VDD_DLY VDD_BIAS VDDQ_REF VSS
+ ck ckb rstb_tx d0 d1 d2 d3 d4 d5 d6 d7 oe_dq oe_dqs odt
+ pd0 pd1 pd2 pd3 pd4 pd5 pu0 pu1 pu2 pu3 pu4 pu5
+ c0 c1 c2 c3 c4 c5 dl0 dl1 dl2 dl3 dl4 dl5 dl6
+ fd0 fd1 fd2 fd3 fd4 dqvs0 dqvs1 dqsvs0 dqsvs1 afen rstb_dqs rstb_rx
+ dq dqs_t dqs_c
+ rq0 rq1 rq2 rq3 rwclk fq0 fq1 fq2 fq3 fwclk txwclk
+ rp0 rp1 rp2 rphase fp0 fp1 fp2 fphase

* write serialisers, dividers released together
xserdq VDD_TXDQ VSS d0 d1 d2 d3 d4 d5 d6 d7 ck ckb rstb_tx txwclk dqdin dqdinb txser
xserdqs VDD_TXDQS VSS VDD_TXDQS VSS VDD_TXDQS VSS VDD_TXDQS VSS VDD_TXDQS VSS ck ckb rstb_tx dqswclk strobe strobeb txser
cdqdinb dqdinb VSS 5f $ estimated wire load of the unused complement

* drivers, which serve as ODT on a read
xdrvdq VDD_TXDQ VDDQ_TXDQ VSS dqdin oe_dq odt pd0 pd1 pd2 pd3 pd4 pd5 pu0 pu1 pu2 pu3 pu4 pu5
+ VDD_TXDQ VDD_TXDQ VDD_TXDQ VDD_TXDQ VDD_TXDQ VDD_TXDQ VDD_TXDQ VDD_TXDQ VDD_TXDQ VDD_TXDQ dq lvstl_drv
xdrvdqst VDD_TXDQS VDDQ_TXDQS VSS strobe oe_dqs odt pd0 pd1 pd2 pd3 pd4 pd5 pu0 pu1 pu2 pu3 pu4 pu5
+ VDD_TXDQS VDD_TXDQS VDD_TXDQS VDD_TXDQS VDD_TXDQS VDD_TXDQS VDD_TXDQS VDD_TXDQS VDD_TXDQS VDD_TXDQS dqs_t lvstl_drv
xdrvdqsc VDD_TXDQS VDDQ_TXDQS VSS strobeb oe_dqs odt pd0 pd1 pd2 pd3 pd4 pd5 pu0 pu1 pu2 pu3 pu4 pu5
+ VDD_TXDQS VDD_TXDQS VDD_TXDQS VDD_TXDQS VDD_TXDQS VDD_TXDQS VDD_TXDQS VDD_TXDQS VDD_TXDQS VDD_TXDQS dqs_c lvstl_drv

* pads
xpaddq VDDQ_TXDQ VSS dq pad_esd
xpaddqst VDDQ_TXDQS VSS dqs_t pad_esd
xpaddqsc VDDQ_TXDQS VSS dqs_c pad_esd

* references
xbias VDD_BIAS VSS VDD_BIAS ibdq ibdqs ibspare0 ibspare1 bias_gen
xvref VDD_RXDQ VDDQ_REF VSS c0 c1 c2 c3 c4 c5 vref vref_dac
cvref vref VSS 20f $ estimated wire load, reference to the receiver
* The receiver's input pair kicks the reference, whose source is 7 to 18 kohm, by over 100 mV
* at 1.6 Gb/s, so the reference is decoupled at the receiver with 2 pF. Training must then
* wait about 100 ns after each Vref step.
xcvref vref VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF at about 2 fF/um2
cibdq ibdq VSS 20f $ estimated wire load, bias line
cibdqs ibdqs VSS 20f $ estimated wire load, bias line

* strobe receiver and delay
xrxdqs VDD_RXDQS VSS dqs_t dqs_c dqsoutp dqsoutn dqsy dqsyb VDD_RXDQS VSS dqsvs0 dqsvs1 VSS VSS VSS VSS VSS rstb_dqs ibdqs afctle
cdqsoutp dqsoutp VSS 10f $ estimated wire load, unused output
cdqsoutn dqsoutn VSS 10f $ estimated wire load, unused output
cdqsy dqsy VSS 15f $ estimated wire load, strobe route to the delay line
xdly VDD_DLY VSS dqsy dl0 dl1 dl2 dl3 dl4 dl5 dl6 clk clkb dqs_dly
cclk clk VSS 15f $ estimated wire load, sampler clock route
cclkb clkb VSS 15f $ estimated wire load, sampler clock route

* data receiver, samplers and deserialisers
xrxdq VDD_RXDQ VSS dq vref outp outn dqy dqyb afen VDD_RXDQ dqvs0 dqvs1 fd0 fd1 fd2 fd3 fd4 VDD_RXDQ ibdq afctle
coutp outp VSS 10f $ estimated wire load, receiver to samplers
coutn outn VSS 10f $ estimated wire load, receiver to samplers
xsarise VDD_RXDQ VSS outp outn clk rise riseb sa_latch
xsafall VDD_RXDQ VSS outp outn clkb fall fallb sa_latch
xderise VDD_RXDQ VSS rise clk rstb_rx rq0 rq1 rq2 rq3 rwclk rp0 rp1 rp2 rphase deser4
xdefall VDD_RXDQ VSS fall clkb rstb_rx fq0 fq1 fq2 fq3 fwclk fp0 fp1 fp2 fphase deser4
.ends orgalow_slice
