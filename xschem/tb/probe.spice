* Tian probe of the loop at N
* Include after the guard, with gain_v set. VPROBE runs from ncopy, the loop's output side, to n, its
* input side, and IPROBE injects into ncopy; the post script forms the loop gain from both runs
* Start at 1 Hz, far under the loop's first pole, where the post tells the loop's sense from the phase
* Inject a voltage
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 40 1 1g
echo "point g$gain_v voltage" >> loop_points.txt
wrdata loop_points.txt v(ncopy) v(n) i(vprobe)

* Inject a current
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1 1g
echo "point g$gain_v current" >> loop_points.txt
wrdata loop_points.txt v(ncopy) v(n) i(vprobe)
