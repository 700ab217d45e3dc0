<!-- Test input of tests/test_trim_model.py: the typical corner's card as the model's parameter table prints it, with a trim step. -->

```
.model amroc_tt amroc v0=0.748518 a1=1.23858e-05 a2=-4.0884e-07 b1=1.23105e-05 i0=1.5176e-05 g=0.00397581 kt=-0.000296536 ipd0=3.33739e-08 kpd=0.0245391 gpd=0.0104536 v_start=1.54558 t_dead=5.15714e-06 tau=1.10006e-06 trim_step=0.0031
.model amroc_ss_cold amroc v0=0.749191 a1=1.17734e-05 a2=-4.10891e-07 b1=1.37676e-05 i0=1.33421e-05 g=0.00659499 kt=-0.000365722 ipd0=2.4214e-08 kpd=0.0271021 gpd=0.0116202 v_start=1.72095 t_dead=8.43182e-06 tau=1.18218e-06 trim_step=0.0032
```
