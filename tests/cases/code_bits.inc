* code bits from one level source
* Bit k of a level x is floor(x/2^k) - 2 floor(x/2^(k+1)).
Bcode0 code0 0 V = floor(v(code_in)) - 2*floor(v(code_in)/2)
Bcode1 code1 0 V = floor(v(code_in)/2) - 2*floor(v(code_in)/4)
Bcode2 code2 0 V = floor(v(code_in)/4) - 2*floor(v(code_in)/8)
Bcode3 code3 0 V = floor(v(code_in)/8) - 2*floor(v(code_in)/16)
Bcode4 code4 0 V = floor(v(code_in)/16) - 2*floor(v(code_in)/32)
Bcode5 code5 0 V = floor(v(code_in)/32) - 2*floor(v(code_in)/64)
Bcode6 code6 0 V = floor(v(code_in)/64) - 2*floor(v(code_in)/128)
Bcode7 code7 0 V = floor(v(code_in)/128) - 2*floor(v(code_in)/256)
