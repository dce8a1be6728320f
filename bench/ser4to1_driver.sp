* ======================================================================
* ser4to1_driver.sp : driver and ODT that load main and post
* ======================================================================

.include ../spice/drv.sp
.include ../spice/odt.sp

* ----------------------------------------------------------------------
* Codes
* ----------------------------------------------------------------------

Vdm0    dm0 0 {vdd*(floor(dm_code/1)%2)}
Vdm1    dm1 0 {vdd*(floor(dm_code/2)%2)}
Vpu0    pu0 0 {vdd*(floor(pu_code/1)%2)}
Vpu1    pu1 0 {vdd*(floor(pu_code/2)%2)}
Vpu2    pu2 0 {vdd*(floor(pu_code/4)%2)}
Vpu3    pu3 0 {vdd*(floor(pu_code/8)%2)}
Vpu4    pu4 0 {vdd*(floor(pu_code/16)%2)}
Vpu5    pu5 0 {vdd*(floor(pu_code/32)%2)}
Vpd0    pd0 0 {vdd*(floor(pd_code/1)%2)}
Vpd1    pd1 0 {vdd*(floor(pd_code/2)%2)}
Vpd2    pd2 0 {vdd*(floor(pd_code/4)%2)}
Vpd3    pd3 0 {vdd*(floor(pd_code/8)%2)}
Vpd4    pd4 0 {vdd*(floor(pd_code/16)%2)}
Vpd5    pd5 0 {vdd*(floor(pd_code/32)%2)}

* ----------------------------------------------------------------------
* Driver into the termination
* ----------------------------------------------------------------------

Xdrv    main post dm0 dm1 pu0 pu1 pu2 pu3 pu4 pu5
+       pd0 pd1 pd2 pd3 pd4 pd5 pad vdd 0 drv
Xodt    pu0 pu1 pu2 pu3 pu4 pu5 pad vdd 0 odt
