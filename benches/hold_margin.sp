hold margin butterfly of one bitcell, both wordlines low
xc 0 0 va va va va 0 bitcell
vva va 0 {vdd}

* forcing sources
* each storage node is pulled to the sweep through a 0.01 ohm behavioural conductance switched by an
* enable source. disabled, it carries exactly no current, so both curves come from one mismatch sample.
vfrac frac 0 0
eref sweep 0 frac 0 {vdd}
venq enq 0 1
venqb enqb 0 0
bq xc.q 0 i = v(enq) * 100 * (v(xc.q) - v(sweep))
bqb xc.qb 0 i = v(enqb) * 100 * (v(xc.qb) - v(sweep))

.control
save v(xc.q) v(xc.qb)
dc vfrac 0 1 0.002
wrdata hold_q_swept.txt v(xc.q) v(xc.qb)

alter venq dc = 0
alter venqb dc = 1
dc vfrac 0 1 0.002
wrdata hold_qb_swept.txt v(xc.qb) v(xc.q)
.endc
.end
