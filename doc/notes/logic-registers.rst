Logic registers
===============

gc_regs holds the registers of gc_ctrl. You reach them through a 4-bit address and 16-bit data
port clocked by lck. A write takes effect at the rising edge of lck at which reg_write is high.
Reads are combinational, so reg_rdata follows reg_addr within the same cycle. Bits that no field
uses read as 0 and ignore what is written. Addresses that are not listed read as 0.

The reset values of N and of the three code presets come from the parameters of gc_ctrl
(N_PRESET, BAND_PRESET, FINE_PRESET, TRIM_PRESET), and warm_start resets to WARM_START.

Register map
------------

=======  ============  =====  ================  ===================================================
Address  Name          Bits   Reset             Meaning
=======  ============  =====  ================  ===================================================
0x0      CONTROL       0      0                 restart: writing 1 restarts the sequence, from
                                                INJECT when bit 1 is also written as 1, otherwise
                                                from BAND. Reads as 0.
\                      1      WARM_START        warm_start: at reset or restart, load band, fine
                                                and trim from 0x4 to 0x6 and start at INJECT
\                      2      0                 override_band: drive band from 0x4
\                      3      0                 override_fine: hold fine at 0x5
\                      4      0                 override_trim: hold trim at 0x6
\                      5      0                 injection_off: hold inj_en low
0x1      N             4:0    N_PRESET          division ratio. A value from 14 to 19 is taken,
                                                clears the error bit and restarts from BAND.
                                                Any other value is refused: N and the loop stay as
                                                they are and the error bit is set.
0x2      GAIN_WIDE     3:0    15                kp_wide, proportional gain in LSB (ACQ)
\                      13:8   8                 ki_wide, integral gain in eighths of an LSB (ACQ)
0x3      GAIN_NARROW   3:0    2                 kp_narrow, proportional gain in LSB (not used in
                                                MDLL mode)
\                      13:8   1                 ki_narrow, integral gain in eighths of an LSB
                                                (INJECT, TRIM, TRACK)
0x4      BAND_PRESET   4:0    BAND_PRESET       band for a warm start and for override_band
0x5      FINE_PRESET   11:0   FINE_PRESET       fine for a warm start and for override_fine
0x6      TRIM_PRESET   8:0    TRIM_PRESET       trim for a warm start, for override_trim, and
                                                the code trim restarts from at every entry to BAND
0x7      COUNT_GAIN    7:0    32                fine LSB moved in ACQ for each fb_div edge that
                                                a 64-cycle count is off 64
0x8      STATUS        2:0    0 (3 warm)        state (table below), read only
\                      3      0                 locked
\                      4      0                 cal_fail
\                      5      0                 error, set by a refused N
\                      6      0                 settled, trim settled
\                      7      0                 inj_en as the sequencer drives it
\                      9:8    0                 retries taken back to BAND, cleared by a restart
                                                and by 4096 cycles in TRACK
0x9      BAND_NOW      4:0    BAND_PRESET       band in use, read only
\                      15:8   0                 last 64-cycle count of fb_div edges
0xA      FINE_NOW      11:0   FINE_PRESET       fine in use, read only
0xB      TRIM_NOW      8:0    TRIM_PRESET       trim in use, read only
=======  ============  =====  ================  ===================================================

State codes
-----------

=====  ========  =============================================
Code   State     Reported while
=====  ========  =============================================
0      RESET     reset is asserted (cold start)
1      BAND      the band search runs
2      ACQ       the loop acquires in PLL mode
3      INJECT    one cycle, injection being turned on
4      TRIM      realignment settles
5      TRACK     locked operation
6      FAIL      calibration failed (cal_fail high)
=====  ========  =============================================

Overrides
---------

An override acts on the code itself. override_fine and override_trim load the preset into the
loop every cycle, so the loop holds there and carries on from that code when you clear the bit.
override_band and injection_off only change the outputs. The sequencer keeps running behind
them, so a time-out can still send it back to BAND. Set them while the sequencer is in FAIL or
TRACK if you want it to stay put.
