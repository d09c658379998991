* segment 12 is 1 % longer than the others
.subckt ladder_w1p41_l2p25_s32 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 b
r1 t0 t1 1000
r2 t1 t2 1000
r3 t2 t3 1000
r4 t3 t4 1000
r5 t4 t5 1000
r6 t5 t6 1000
r7 t6 t7 1000
r8 t7 t8 1000
r9 t8 t9 1000
r10 t9 t10 1000
r11 t10 t11 1000
r12 t11 t12 1010
r13 t12 t13 1000
r14 t13 t14 1000
r15 t14 t15 1000
r16 t15 t16 1000
r17 t16 t17 1000
r18 t17 t18 1000
r19 t18 t19 1000
r20 t19 t20 1000
r21 t20 t21 1000
r22 t21 t22 1000
r23 t22 t23 1000
r24 t23 t24 1000
r25 t24 t25 1000
r26 t25 t26 1000
r27 t26 t27 1000
r28 t27 t28 1000
r29 t28 t29 1000
r30 t29 t30 1000
r31 t30 t31 1000
r32 t31 t32 1000
.ends
