Sanquil sine: Cs swings 20.1 to 31.3 fF at 10 kHz
.include $ROOT/ip/sanquil.spice
.include $ROOT/benches/channel.inc
.param code=16 pd_release=1u

Vcs cs_ff 0 sin(25.7 5.6 10k 0 0 0)

.tran 5n 172u 0 20n
.save v(outp) v(outn) v(cs_ff)
.control
run
wrdata sine.dat v(outp)-v(outn) v(cs_ff)
.endc
.end
