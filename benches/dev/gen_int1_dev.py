import os
HERE = os.path.dirname(os.path.abspath(__file__))
# Builds benches/dev/int1_dev.sp: mode 0 = int1 step protocol, mode 1 = elemmux rule check, mode 2 = bootsw
import random
random.seed(7)
NC = 24
# j per cycle (latched in ph1); cal changes in ph2 of the cycle before a new j
jseq = []
js = [0, 5, 15, 7, 1, 14, 8, 3, 12, 0, 9, 15]
for n in range(NC):
    jseq.append(js[min(n // 2, len(js) - 1)])
par = [(n % 2) for n in range(NC)]
dseq = []
for n in range(NC):
    r = random.random()
    if n % 3 == 0:
        m = random.randint(0, 15)
        d = [1 if k < m else 0 for k in range(15)]     # thermometer
    else:
        d = [random.randint(0, 1) for k in range(15)]  # any pattern
    dseq.append(d)
# expected
exp_ph1 = []; exp_ph2 = []
for n in range(NC):
    j = jseq[n]
    e1 = [0 if e == j else 1 for e in range(16)] + [0]
    e2 = []
    for i in range(16):
        if i == j:
            e2.append(1 - par[n])
        else:
            k = i if i < j else i - 1
            e2.append(dseq[n][k])
    e2.append(par[n])
    exp_ph1.append(e1); exp_ph2.append(e2)

def pwl_cal(e):
    # cal_e is vdd while the j of the next ph1 is e; changes at n T + T/2 + 30 ns (in ph2)
    pts = ["0 {%s}" % ("vdd" if jseq[0] == e else "0")]
    for n in range(NC - 1):
        a = jseq[n] == e; b = jseq[n + 1] == e
        if a != b:
            t = "%d*T+T/2+30n" % n
            pts.append("{%s} {%s} {%s+1n} {%s}" % (t, "vdd" if a else "0", t, "vdd" if b else "0"))
    return "pwl(" + " ".join(pts) + ")"
def pwl_d(k):
    pts = ["0 {%s}" % ("vdd" if dseq[0][k] else "0")]
    for n in range(1, NC):
        a = dseq[n - 1][k]; b = dseq[n][k]
        if a != b:
            t = "%d*T-T/2+4n" % n   # 5 ns after the ph1 fall of cycle n... see below
            t = "%d*T+T/2+3n" % n
            pts.append("{%s} {%s} {%s+1n} {%s}" % (t, "vdd" if a else "0", t, "vdd" if b else "0"))
    return "pwl(" + " ".join(pts) + ")"
def pwl_par():
    pts = ["0 {%s}" % ("vdd" if par[0] else "0")]
    for n in range(1, NC):
        if par[n] != par[n - 1]:
            t = "%d*T" % n
            pts.append("{%s-1n} {%s} {%s} {%s}" % (t, "vdd" if par[n - 1] else "0", t, "vdd" if par[n] else "0"))
    return "pwl(" + " ".join(pts) + ")"

logic = []
logic.append("* ---- mode 1: elemmux alone against the element rule, %d periods (hs from .param hs)" % NC)
logic.append("* j runs %s (cal changes in ph2, 30 ns after its edge: the drives keep the old j until the next ph1);" % " ".join(str(j) for j in js))
logic.append("* par alternates; d is a seeded mix of thermometer and arbitrary patterns, valid 5 ns after each ph1 fall.")
logic.append(".if (mode == 1)")
logic.append("vph1 ph1 0 pulse(0 {vdd} 2n 1n 1n {T/2-5n} {T})")
logic.append("vph2 ph2 0 pulse(0 {vdd} {T/2+10n} 1n 1n {T/2-14n} {T})")
logic.append("vrst rst 0 0")
logic.append("vpar par 0 " + pwl_par())
for k in range(15):
    logic.append("vd%d d%d 0 %s" % (k, k, pwl_d(k)))
for e in range(16):
    logic.append("vc%d cal%d 0 %s" % (e, e, pwl_cal(e)))
logic.append("xmux vddm 0 ph1 ph2 par rst d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14")
logic.append("+ cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15")
logic.append("+ g1 g2 g2b h1b rstb v0 v1 v2 v3 v4 v5 v6 v7 v8 v9 v10 v11 v12 v13 v14 v15 v16")
logic.append("+ vb0 vb1 vb2 vb3 vb4 vb5 vb6 vb7 vb8 vb9 vb10 vb11 vb12 vb13 vb14 vb15 vb16 elemmux")
logic.append("* dac1's gate load on each drive: 12 um of L 0.3u gate, about 40 fF")
for e in range(17):
    logic.append("clv%d v%d 0 40f" % (e, e))
    logic.append("clb%d vb%d 0 40f" % (e, e))
logic.append(".tran 0.1n {%d*T} 0 {hs > 0.5 ? 1n : 2n}" % NC)
logic.append(".endif")

ctl = []
ctl.append("if mode = 1")
ctl.append("  save all")
ctl.append("  run")
ctl.append("  let bad = 0")
ctl.append("  let badc = 0")
ctl.append("  let ph1pts = vector(%d)" % NC)
for e in range(17):
    ctl.append("  compose x1_%d values %s" % (e, " ".join(str(exp_ph1[n][e]) for n in range(NC))))
    ctl.append("  compose x2_%d values %s" % (e, " ".join(str(exp_ph2[n][e]) for n in range(NC))))
ctl.append("  let n = 0")
ctl.append("  while n < %d" % NC)
ctl.append("    let ta = n * T + T/2 - 10n")
ctl.append("    let tb = n * T + T/2 + 9.5n")
ctl.append("    let tc = n * T + T - 4.5n")
for e in range(17):
    ctl.append("    meas tran a%d find v(v%d) at=$&ta" % (e, e))
    ctl.append("    meas tran b%d find v(v%d) at=$&tb" % (e, e))
    ctl.append("    meas tran c%d find v(v%d) at=$&tc" % (e, e))
    ctl.append("    meas tran ab%d find v(vb%d) at=$&tb" % (e, e))
    ctl.append("    if abs(a%d - vddv * x1_%d[n]) gt 0.1 * vddv" % (e, e))
    ctl.append("      let bad = bad + 1")
    ctl.append("      echo ph1 mismatch cycle $&n element %d" % e)
    ctl.append("    end")
    ctl.append("    if abs(b%d - vddv * x2_%d[n]) gt 0.1 * vddv" % (e, e))
    ctl.append("      let bad = bad + 1")
    ctl.append("      echo ph2-rise mismatch cycle $&n element %d" % e)
    ctl.append("    end")
    ctl.append("    if abs(c%d - vddv * x2_%d[n]) gt 0.1 * vddv" % (e, e))
    ctl.append("      let bad = bad + 1")
    ctl.append("      echo ph2-end mismatch cycle $&n element %d" % e)
    ctl.append("    end")
    ctl.append("    if abs(ab%d + b%d - vddv) gt 0.1 * vddv" % (e, e))
    ctl.append("      let badc = badc + 1")
    ctl.append("    end")
ctl.append("    let n = n + 1")
ctl.append("  end")
ctl.append("  let rule_errors = bad")
ctl.append("  let complement_errors = badc")
ctl.append("  print rule_errors complement_errors")
ctl.append("  let ta = 2*T")
ctl.append("  let tb = %d*T" % NC)
ctl.append("  meas tran imux avg i(vddm) from=$&ta to=$&tb")
ctl.append("  let imux_ua = -imux * 1e6")
ctl.append("  print imux_ua")
ctl.append("end")

deck = open(os.path.join(HERE, "int1_dev_base.sp")).read()
title, rest = deck.split("\n", 1)
deck = title + "\n* generated by benches/dev/gen_int1_dev.py from benches/dev/int1_dev_base.sp: edit those, not this file\n" + rest
deck = deck.replace("@LOGIC@", "\n".join(logic)).replace("@LOGICCTL@", "\n".join(ctl))
open(os.environ.get("DEV_OUT", os.path.join(HERE, "int1_dev.sp")), "w").write(deck)
