* bobgrad model bench: photoreceptor output against photocurrent

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 100n
xbias iref nbias pbias pbias_pr vdd vss bias

x1 pd pr pbias_pr vdd vss photoreceptor
xdiode vss pd sky130_fd_pr__photodiode area=100 perim=40
iph pd vss 1n
vvmid vmid 0 1.1
xload pr vss vdd vmid vdd vss receptor_load

.control
echo "expect receptor 13"
foreach level 1e-10 1.5e-10 2.2e-10 3.3e-10 4.7e-10 6.8e-10 1e-9 1.5e-9 2.2e-9 3.3e-9 4.7e-9 6.8e-9 1e-8
  alter iph dc = $level
  op
  let level_pr = v(pr)
  echo "receptor iph $level pr $&level_pr"
end
.endc
.end
