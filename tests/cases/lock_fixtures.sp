* heamix lock-detector fixtures from plain sources
* ==============================================================================
* lock_fixtures.sp  Generator of the detectors' fixtures
* ==============================================================================
* Writes fixture_NAME.out beside itself, in the lock bench's results format, by
* running heamix/lock_measure.spice on each waveform below: 'make fixtures'.
* The drive is fin = 4 GHz; fo = fin/4 = 1 GHz. The window is that of the lock
* bench: 52 output periods of start-up and settling, then 78 periods to 130 ns,
* with fourier over the last 52 (fundamental fo/52, nfreqs 157 > 3 x 52).

.param pi = 3.141592653589793
.param w = {2*pi*1e9}

* drive, 300 mV peak differential, and a supply that draws 1.8 mA
V4P    IN4P   0      sin(1.8 0.15 4e9 0 0 0)
V4N    IN4N   0      sin(1.8 0.15 4e9 0 0 180)
VDD    VDD    0      1.8
RDD    VDD    0      1k

* locked: phase settles from 90 degrees with an 8 ns time constant; a third harmonic
BLOCK  LOCKED 0 v = 0.6*sin(w*time + pi/2*exp(-time/8n)) + 0.08*sin(3*(w*time + pi/2*exp(-time/8n)))
* beating: 1.00 GHz plus 1.03 GHz at half the amplitude
BBEAT  BEAT   0 v = 0.6*sin(w*time) + 0.3*sin(2*pi*1.03e9*time)
* slipping once per 30 output cycles, slowly near the locked phase and fast between
BSLIP  SLIP   0 v = 0.6*sin(w*time - (2*pi*time/30n - 0.9*sin(2*pi*time/30n)))
* dead: the start-up kick dies out; 4 mV of the drive leaks through
BDEAD  DEAD   0 v = 0.4*exp(-time/3n)*sin(2*pi*0.9e9*time) + 0.004*sin(2*pi*4e9*time)
* disagreement, edges held: amplitude modulated by 50 % with a 7.3 ns period
BAM    AM     0 v = 0.6*(1 + 0.5*sin(2*pi*time/7.3n))*sin(w*time)
* disagreement, late lock: one slip between 55 and 70 ns, then locked
BLATE  LATE   0 v = 0.6*sin(w*time - 2*pi*(3*pow(min(max((time-55n)/15n,0),1),2) - 2*pow(min(max((time-55n)/15n,0),1),3)))

.tran 10p 130n 0 10p

.control
set num_threads=1
run
let vdrive = v(in4p) - v(in4n)
let isup = -i(vdd)
let fin = 4e9
let ratio = 4
let kp = 52
set window_start = "52e-9"
set window_end = "130e-9"
set fourier_f = "19230769.23076923"
set nfreqs = 157
set fourgridsize = 1664
foreach name locked beat slip dead am late
  let outd = v($name)
  set resfile = fixture_{$name}.out
  set results_by = "tests/cases/lock_fixtures.sp, fixture $name; make fixtures writes it again"
  .include ../../heamix/lock_measure.spice
end
.endc
.end
