* hbt_pair: delta VBE at 1 uA in each collector and 1 V from collector to emitter
X1 c1 c2 b1 b2 0 0 hbt_pair
I1 0 c1 1u
I2 0 c2 1u
E1 b1 0 c1 0 1
.end
