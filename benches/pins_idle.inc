* regulating: TEST and CODE held low through 50 ohm
vidle idle 0 0
rtest idle test 50
rcode0 idle code0 50
rcode1 idle code1 50
rcode2 idle code2 50
rcode3 idle code3 50
rcode4 idle code4 50
rcode5 idle code5 50
rcode6 idle code6 50
rcode7 idle code7 50
