* references, the cell with its photodiode, and four neighbours with their loads
* A deck that includes this has the core, the cell and the loads defined, and drives the
* cell's control lines axis, integrate, reset, sample_h, sample_v, strobe and clear.

* references
rvmid vmid_source vmid 1k
iiref vbench iref 100n
iiref_left vbench iref_left 100n
iiref_right vbench iref_right 100n
iiref_up vbench iref_up 100n
iiref_down vbench iref_down 100n

* the cell and its photodiode
xcell vdd 0 pd pr pr_left pr_right pr_up pr_down iref vmid vth
+ axis integrate reset sample_h sample_v strobe clear
+ trim_h4 trim_h3 trim_h2 trim_h1 trim_h0 trim_v4 trim_v3 trim_v2 trim_v1 trim_v0
+ grad_h grad_v sal bobgrad_cell
xpd 0 pd sky130_fd_pr__photodiode area=100 perim=40
xload pr axis_t_nb axis_b_nb vmid vdd_nb 0 receptor_load

* the array's readout on the held gradients and the salient bit
creadout_h grad_h 0 100f
creadout_v grad_v 0 100f
creadout_sal sal 0 20f

* four neighbours on their own supply, each with its own bias as in the array,
* its photodiode and the rest of its array load
xbias_left iref_left nbias_left pbias_left pbias_pr_left vdd_nb 0 bias
xbias_right iref_right nbias_right pbias_right pbias_pr_right vdd_nb 0 bias
xbias_up iref_up nbias_up pbias_up pbias_pr_up vdd_nb 0 bias
xbias_down iref_down nbias_down pbias_down pbias_pr_down vdd_nb 0 bias
xleft pd_left pr_left pbias_pr_left vdd_nb 0 photoreceptor
xright pd_right pr_right pbias_pr_right vdd_nb 0 photoreceptor
xup pd_up pr_up pbias_pr_up vdd_nb 0 photoreceptor
xdown pd_down pr_down pbias_pr_down vdd_nb 0 photoreceptor
xpd_left 0 pd_left sky130_fd_pr__photodiode area=100 perim=40
xpd_right 0 pd_right sky130_fd_pr__photodiode area=100 perim=40
xpd_up 0 pd_up sky130_fd_pr__photodiode area=100 perim=40
xpd_down 0 pd_down sky130_fd_pr__photodiode area=100 perim=40
xload_left pr_left axis_b_nb axis_t_nb vmid vdd_nb 0 neighbour_load
xload_right pr_right axis_b_nb axis_t_nb vmid vdd_nb 0 neighbour_load
xload_up pr_up axis_t_nb axis_b_nb vmid vdd_nb 0 neighbour_load
xload_down pr_down axis_t_nb axis_b_nb vmid vdd_nb 0 neighbour_load

* the other cells' AXIS phases
xaxis_nb axis axis_t_nb axis_b_nb vdd_nb neighbour_axis
