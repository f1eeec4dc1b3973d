* Extracted output string and trim tree, 0.5 uA into the top of the string
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.include build/extracted/string_low.spice
.include build/extracted/string_trim.spice
.include build/extracted/trim_tree.spice
.temp 27
.option temp=27

XLOW 0 t0 0 string_low
XTRIM t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24
+ t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 0 string_trim
XTREE t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24
+ t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 trim0 trim1 trim2 trim3 trim4 trim5
+ out vdd 0 trim_tree

IOUT 0 t63 0.5u
IPROBE 0 out 0
VDD vdd 0 3.0
VTRIM0 trim0 0 0
VTRIM1 trim1 0 0
VTRIM2 trim2 0 0
VTRIM3 trim3 0 0
VTRIM4 trim4 0 0
VTRIM5 trim5 0 0

.control
CODES
.endc
.end
