* Stand-in for bgr300 from the extracted output string and trim tree, with 0.5 uA into the top of
* the string. vref is the tree's output. The includes are read from the project's root.
.include build/extracted/string_low.spice
.include build/extracted/string_trim.spice
.include build/extracted/trim_tree.spice

.subckt bgr300 vdd vss vref trim5 trim4 trim3 trim2 trim1 trim0
XLOW vss t0 vss string_low
XTRIM t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24
+ t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 vss string_trim
XTREE t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24
+ t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 trim0 trim1 trim2 trim3 trim4 trim5
+ vref vdd vss trim_tree
IOUT vss t63 0.5u
.ends bgr300
