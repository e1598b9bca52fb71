* own-count bits from one level source, ten bits in two's complement
Bown_u own_u 0 V = v(own_in) < 0 ? v(own_in) + 1024 : v(own_in)
Bown0 own0 0 V = floor(v(own_u)) - 2*floor(v(own_u)/2)
Bown1 own1 0 V = floor(v(own_u)/2) - 2*floor(v(own_u)/4)
Bown2 own2 0 V = floor(v(own_u)/4) - 2*floor(v(own_u)/8)
Bown3 own3 0 V = floor(v(own_u)/8) - 2*floor(v(own_u)/16)
Bown4 own4 0 V = floor(v(own_u)/16) - 2*floor(v(own_u)/32)
Bown5 own5 0 V = floor(v(own_u)/32) - 2*floor(v(own_u)/64)
Bown6 own6 0 V = floor(v(own_u)/64) - 2*floor(v(own_u)/128)
Bown7 own7 0 V = floor(v(own_u)/128) - 2*floor(v(own_u)/256)
Bown8 own8 0 V = floor(v(own_u)/256) - 2*floor(v(own_u)/512)
Bown9 own9 0 V = floor(v(own_u)/512) - 2*floor(v(own_u)/1024)
