* One unit of the extracted trim string, 1 uA from t1 to t0
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.include build/extracted/string_trim.spice
.temp 27
.option temp=27
X1 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 0 string_trim
V0 t0 0 0
I1 0 t1 1u
.control
op
let unit = v(t1) / 1e-6
print unit
.endc
.end
