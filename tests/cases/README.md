# Test cases

Small ngspice `wrdata` tables written by hand in the simulator's own layout (two vectors, so
four columns of time and value). `two_vectors.txt` is clean, and every other file breaks it in
one way that `load_wrdata` must refuse: a row cut short, a line of simulator text, time that
steps back, a NaN, time columns that disagree, and no data at all.
