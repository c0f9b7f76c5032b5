* estimated wire loads of the core, for simulations of its schematic only
* The run script places these lines inside the core subcircuit. Extraction
* replaces them once the core is drawn, and LVS refuses ideal capacitors.
cwire_int INT VSS 6f
cwire_grad_h GRAD_H VSS 4f
cwire_grad_v GRAD_V VSS 4f
cwire_left PR_LEFT VSS 2f
cwire_right PR_RIGHT VSS 2f
cwire_up PR_UP VSS 2f
cwire_down PR_DOWN VSS 2f
cwire_vmid VMID VSS 2f
cwire_nbias NBIAS VSS 3f
cwire_pbias PBIAS VSS 3f
cwire_sample_h SAMPLE_H_T VSS 2f
cwire_sample_v SAMPLE_V_T VSS 2f
