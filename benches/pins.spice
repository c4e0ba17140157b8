* ravagc pin impedances and loads shared by the channel benches
* Input sources connect to sigp and sign, TEST and VFORCE drives to test_src and vforce_src.
.include circuits/channel.spice

* amplitude reference through its bench resistor
rvref vref_src vref 1k

* signal source impedance
rinp sigp inp 100 noisy=0
rinn sign inn 100 noisy=0

* test pins
rtest test_src test 1k
rforce vforce_src vforce 1k

* loads
cloadp outp 0 2p
cloadn outn 0 2p
catest atest 0 10p
