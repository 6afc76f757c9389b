# Start-up of the bias lines and of the DAC's gate line

**Seen.** A power-up transient of the whole circuit in the dark at code 32 (a scratch deck on `ip/tr_top.spice`,
tt, 1 us ramp, not kept): vout stayed near 50 mV for 10 us and then crept up to its dark level until about 30 us.
The frontend bench took its raw offset in that creep (`offset_raw_mv` -7.3 mV at tt where the dc bench reads
-0.8 mV), and its first strobe at 26.5 us met the DAC about 4% short of its current.

**Cause.**
- The PMOS line vbp now also biases the core's I_fix leg, the follower's sink leg and the node regulator's load,
  so it carries about 15 pF of PMOS gates. Its only leg, 0.86 uA, needed 10 us to slew it from VDD to 0.56 V, and
  until then those loads were starved.
- The DAC's gate line carries ~47 pF of long unit gates. Fed with 0.49 uA it first slews, then closes with the
  time constant of the reference diode's gm and that capacitance, about 3.3 us, so it is within 1% only after
  ~30 us.

**Fix.**
- The NMOS leg into vbp and the PMOS line diode are four times wider at the same densities (3.4 uA): vbp is at
  its end value 8 us after the ramp.
- The search holds code 32 for 26 cycles instead of 20, so the raw-offset window and the first strobe come after
  the DAC line has settled (`cal_cycles` 59, limit 64; `signoff sim signoff/transresistor.toml frontend --samples
  0`, three corners, extracted core and DAC).
- A boost that passed ~4 uA into the DAC line until a sense unit tripped was tried and dropped: in weak inversion
  the sense trips about 40-50 mV short of the end value, which leaves the same 3.3 us tail.
