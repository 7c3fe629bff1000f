* stage output levels of a running ring near full swing, stage 3 crossing
.param ring_p1={vdd-0.40} ring_n1={vdd-0.80}
.param ring_p2={vdd-0.80} ring_n2={vdd-0.40}
.param ring_p3={vdd-0.60} ring_n3={vdd-0.60}
