* test pins held low, as the sequencer holds them in normal mode
rtest test 0 1k
rbleed bleed 0 1k
ren1 en1 0 1k
ren4 en4 0 1k
ren15 en15 0 1k
rcheck check 0 1k

* window outputs into the sequencer's input cells
xuvload uvbuffer uv vin 0 sg13g2_buf_1
xovload ovbuffer ov vin 0 sg13g2_buf_1
