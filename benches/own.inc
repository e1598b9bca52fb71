* own count and paired codes, for the chop-mode measures

* own count of the frame that ended last, from the bench's sequencer wrapper
* It reads -1 when the last strobe of INTEGRATE trips and 256 when no strobe trips.
Bown own_value 0 V = v(own0) + 2*v(own1) + 4*v(own2) + 8*v(own3) + 16*v(own4) + 32*v(own5)
+ + 64*v(own6) + 128*v(own7) + 256*v(own8) - 512*v(own9)

* valid pulse of a code that combines two frames
Bvalid_paired valid_paired 0 V = v(valid)*v(paired)
