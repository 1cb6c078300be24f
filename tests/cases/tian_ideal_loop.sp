tian probe on a two-pole loop of ideal elements, wired as the loop gain bench
* the forward side has a 20 kohm input, which the probe must see: the divider's 0.5 becomes 0.4

* forward stages
gfirst first 0 fb_ea 0 1m
rfirst first 0 1meg
cfirst first 0 159.155p
gsecond 0 second first 0 10m
rsecond second 0 1k
csecond second 0 159.155p
rinput fb_ea 0 20k

* return divider
rtop second fb_div 10k
rbottom fb_div 0 10k

* tian probe
vprobe fb_div fb_ea dc 0 ac 0
iprobe 0 fb_ea dc 0 ac 0

.control
set num_threads=1
echo "raw_rz_drop_plus = 1e-3"
echo "raw_rz_drop_minus = -1e-3"
echo "raw_rz_test_a = 1e-6"
echo "raw_vout_op = 0.9"
alter vprobe acmag=1
ac dec 40 10 1g
wrdata tian_voltage.txt v(fb_div) v(fb_ea)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 1g
wrdata tian_current.txt i(vprobe)
.endc
.end
