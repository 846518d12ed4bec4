# Gain ratio and settling at the crossings

The crossing run (`make crossings`, schematic, nominal devices) meets every row at the four crossings except two. Both belong to the common-mode path, and the blocks of the crossing run's own design benches (comparator, switches, capacitor DAC, clock generator) stay within their aims at every crossing.

The gain ratio reads 2.30 % at fast_hot (ff, 1.14 V, 105 C, passives bcs) and 2.21 % at slow_bcs (ss, 1.14 V, -40 C, MIM and rppd bcs) against 1 %. With the passives at wcs it reads 0.04 % (cold) and 0.19 % (fast_wcs), so the MIM corner, not the devices, sets it. The range-0 gain is the one that falls short. At bcs the reference capacitors are 10 % small against the bench sensor, and the summing nodes' common mode rises by 22 mV in the 0.5 pF range and 18 mV in the 2 pF range (the convert bench's input common-mode shift), where wcs gives -18 mV and -14 mV. Full scale also swings each output 11 % further, because Cf is 10 % small.

Two further runs at fast_hot separate the parts. With the four full-scale imbalances of `convert` halved in a local copy of the bench, the ratio falls to 1.18 % at fast_hot and 1.07 % at slow_bcs, so about half of the error grows with the output swing. At a 1.26 V supply (`signoff sim crossings/bobrec.toml convert --corner fast_hot --samples 0 --at vdd=1.26`) it reads 1.57 %, so part of the swing-dependent share is headroom at 1.14 V. What remains at half swing is near the static share that the reference charge leaves. Both shares are the ones that the input common-mode feedback and the output common-mode budget of the Bobrec architecture, section 5.3, are to remove, and they are left to that work.

The 0.1 % settling of the 2 pF range takes 65.4 ns at fast_hot and 44.2 ns at fast_wcs against 40 ns, while the 0.5 pF range stays within 34 ns. This is the common-mode tail of finding 12 of the Bobrec plan review (65.4 ns at the same corner on the first cut), and it belongs to the same work.

The 16 mismatch samples of `convert` at the fast corner (`make mismatch MISMATCH_CORNERS='fast'`) keep the offset after calibration within 12.5 mV, but three samples put the gain ratio above 1 %, the worst at 1.06 %. The nominal devices read 0.96 % there.
