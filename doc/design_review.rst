Design review
=============

The plan was reviewed before design work and again by a second reading of the plan; design work
then changed the injection and the phase detector, which are entered here as later findings. The
covering test or run and its present status are in docs/review.md.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 46

   * - id
     - failing case
     - severity
     - fix
   * - R1
     - div at 57 to 74 MHz sampled by the 100 MHz reference reads its alias; the search runs to a rail
     - serious
     - count div in its own domain inside a synchronised 512-cycle window
   * - R2
     - the SPD clocked by I carries the buffer delay, 80 to 120 ps moving 25 to 50 ps over corners
     - serious
     - clock from a CML slicer on the tanks, data through a matched replica stage
   * - R3
     - the search residual exceeds the varactor span and the lock range at ss
     - serious
     - keep the nearer code of the last bracket; bank +-10.5%; span of two steps; 30 MHz lock range
   * - R4
     - tracking gain spreads 4x over span and temperature
     - serious
     - sliced varactors on a ladder; pump biased from a replica; ripple pole, no zero
   * - R5
     - a 5-bit trim cannot hold both LSB and span over a 2:1 lock-range spread
     - serious
     - limiting receiver; 6-bit trim at most 21% of the least lock range
   * - R6
     - a kit flip-flop cannot read the order at 2 GHz at ss
     - serious
     - CML latch on both crossings with a valid flag
   * - R7
     - a cubic fitted at a quiescent bias is not the oscillating core
     - serious
     - fit at the operating point; measured injection; defined agreement windows
   * - R8
     - the pump keeps pumping through a clock gap; a static input moves the core's bias
     - serious
     - missing-edge ck_ok freezes the SPD and pump; injection that keeps the core's DC point
   * - R9
     - duty error enters the four spacings; the XOR detector cannot see it
     - serious
     - 4-bit duty DAC in each buffer, trimmed through the comparator
   * - R10 to R13
     - switches at rx's common mode; lock detector on core B only; vtune couples the cores; lock range centred on the measured free-running frequency
     - lesser
     - CMOS track-and-hold behind the replica; lock on ck_ok, order and count; series R and MIM on vtune in each core; detuning from the measured frequency
   * - R14
     - the tail-fed pair into the drain locks within less than 2.7 MHz at tt: the drain is about 10 ohm at 4 GHz and the gate sees a seventh of it
     - serious
     - direct injection: an NMOS across each tank, gate AC-coupled from rx
   * - R15
     - with direct injection the lock range's middle lies 90 deg of input from core A's crossing, so the SPD sat at its extreme
     - serious
     - the slicer adds core A and core B, weighted to put the null at the middle at tt
   * - R16
     - core B locks ahead of or behind A at random; the summing slicer's sign follows
     - serious
     - swap_q also takes -B in the slicer; tracking is released after the order is read
   * - S1
     - duty trimmed on free-running cores leaves the injected 2f duty shift in the final phases
     - serious
     - run the duty trims after injection has locked, before the quadrature trim
   * - S2
     - a SAR restarted after a relock throws live phases out by several degrees
     - serious
     - SAR only at cold start; background trims step one LSB from the retained codes
   * - S3
     - a relock sweep from one nominal core never flips one core alone
     - serious
     - sweep A's and B's return phases independently, with order, synchroniser and swap in the run
   * - S4
     - two chopped one-bit decisions leave an error up to the comparator offset
     - serious
     - one SAR in each chop state, the mean of the two codes applied
