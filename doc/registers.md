<!-- Generated from rtl/regs.rdl by make regs (peakrdl markdown); do not edit. -->

# Unaroll logic registers

<!---
Markdown description for SystemRDL register map.

Don't override. Generated from: unaroll_regs
  - rtl/regs.rdl
-->

## unaroll_regs address map

- Absolute Address: 0x0
- Base Offset: 0x0
- Size: 0xC4

<p>Registers of the Unaroll logic, on an APB4 slave clocked by the word clock. Codes are sign-magnitude as on the lane's ports (top bit = sign, 1 = negative). Times are in word clocks (1 ns).</p>

|Offset|   Identifier   |            Name           |
|------|----------------|---------------------------|
| 0x00 |     control    |          Control          |
| 0x04 |     timing     |           Timing          |
| 0x08 |    timeouts    |         Time-outs         |
| 0x0C |  window_tests  |        Window tests       |
| 0x10 |   dead_zones   |         Dead zones        |
| 0x14 |      rates     |        Update rates       |
| 0x20 |     status     |           Status          |
| 0x24 |  train_cycles  |       Training time       |
| 0x28 |      taps      |         Tap codes         |
| 0x2C |     levels     |      Threshold levels     |
| 0x30 |    threshold   |      Error threshold      |
| 0x40 |     trim[0]    |        Offset trim        |
| 0x44 |     trim[1]    |        Offset trim        |
| 0x48 |     trim[2]    |        Offset trim        |
| 0x4C |     trim[3]    |        Offset trim        |
| 0x50 |     trim[4]    |        Offset trim        |
| 0x54 |     trim[5]    |        Offset trim        |
| 0x58 |     trim[6]    |        Offset trim        |
| 0x5C |     trim[7]    |        Offset trim        |
| 0x60 |     trim[8]    |        Offset trim        |
| 0x70 |  prbs_control  |        PRBS control       |
| 0x74 |   prbs_status  |        PRBS status        |
| 0x78 |   prbs_errors  |        PRBS errors        |
| 0x80 |   manual_taps  |        Manual taps        |
| 0x84 |manual_threshold|Manual threshold and forces|
| 0xA0 | manual_trim[0] |        Manual trim        |
| 0xA4 | manual_trim[1] |        Manual trim        |
| 0xA8 | manual_trim[2] |        Manual trim        |
| 0xAC | manual_trim[3] |        Manual trim        |
| 0xB0 | manual_trim[4] |        Manual trim        |
| 0xB4 | manual_trim[5] |        Manual trim        |
| 0xB8 | manual_trim[6] |        Manual trim        |
| 0xBC | manual_trim[7] |        Manual trim        |
| 0xC0 | manual_trim[8] |        Manual trim        |

### control register

- Absolute Address: 0x0
- Base Offset: 0x0
- Size: 0x4

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
|  0 |   start  |  rw  | 0x0 |  — |
|  1 |  manual  |  rw  | 0x0 |  — |
| 6:4|   ctle   |  rw  | 0x5 |  — |

#### start field

<p>Write 1 to restart training from calibration. Reads 0.</p>

#### manual field

<p>1: the sequencer idles and the lane's codes, cal, frc and fsel come from the manual registers. Clearing it leaves the sequencer idle until start.</p>

#### ctle field

<p>CTLE code c2..c0. Not adapted.</p>

### timing register

- Absolute Address: 0x4
- Base Offset: 0x4
- Size: 0x4

| Bits|Identifier|Access|Reset|Name|
|-----|----------|------|-----|----|
| 4:0 |   blank  |  rw  | 0x8 |  — |
|26:16|   block  |  rw  | 0x40|  — |

#### blank field

<p>Word clocks discarded after each code change or force change, in calibration and adaptation. Must exceed the lane's code-to-word latency by at least one.</p>

#### block field

<p>Word clocks in each block of an adaptation window; a window is a T+ block, then a T- block.</p>

### timeouts register

- Absolute Address: 0x8
- Base Offset: 0x8
- Size: 0x4

| Bits|Identifier|Access| Reset|Name|
|-----|----------|------|------|----|
| 15:0| calibrate|  rw  |0x1000|  — |
|31:16|   adapt  |  rw  |0x9C40|  — |

#### calibrate field

<p>Word clocks allowed for calibration (both force phases).</p>

#### adapt field

<p>Word clocks allowed for adaptation before adapt_fail.</p>

### window_tests register

- Absolute Address: 0xC
- Base Offset: 0xC
- Size: 0x4

| Bits|Identifier|Access|Reset|Name|
|-----|----------|------|-----|----|
| 9:0 |   n_min  |  rw  | 0x10|  — |
|23:16| min_level|  rw  | 0x14|  — |

#### n_min field

<p>Least number of qualifying samples for T+ and for T- in a window (N_MIN).</p>

#### min_level field

<p>Least data level (T+ + T-)/2, in threshold codes, for TRAINED and for updates in TRAINED.</p>

### dead_zones register

- Absolute Address: 0x10
- Base Offset: 0x10
- Size: 0x4

| Bits|Identifier|Access|Reset|Name|
|-----|----------|------|-----|----|
| 9:0 | threshold|  rw  | 0x18|  — |
|25:16|    tap   |  rw  | 0x10|  — |

#### threshold field

<p>Dead zone of the T+ and T- accumulators, in samples: a code steps when its accumulator lies outside +-threshold.</p>

#### tap field

<p>Dead zone of the h2 and h3 accumulators, in samples.</p>

### rates register

- Absolute Address: 0x14
- Base Offset: 0x14
- Size: 0x4

|Bits|   Identifier   |Access|Reset|Name|
|----|----------------|------|-----|----|
| 7:0|trained_interval|  rw  | 0x10|  — |
|11:8|  acquire_step  |  rw  | 0x4 |  — |

#### trained_interval field

<p>In TRAINED, codes may step once every this many windows (0 and 1: every window).</p>

#### acquire_step field

<p>Step of T+ and T- in threshold codes while each first approaches its level in adaptation, until its first reversal (1: no acquisition steps).</p>

### status register

- Absolute Address: 0x20
- Base Offset: 0x20
- Size: 0x4

| Bits|Identifier|Access|Reset|Name|
|-----|----------|------|-----|----|
| 2:0 |   state  |   r  |  —  |  — |
|  4  |  trained |   r  |  —  |  — |
|  5  |  failed  |   r  |  —  |  — |
|  6  |    los   |   r  |  —  |  — |
|  7  |adapt_fail|   r  |  —  |  — |
|24:16| cal_fail |   r  |  —  |  — |

#### state field

<p>Sequencer state: 0 idle, 1 calibrate with P forced, 2 calibrate with N forced, 3 adapt, 4 trained, 5 failed.</p>

#### trained field

<p>In TRAINED.</p>

#### failed field

<p>In FAILED.</p>

#### los field

<p>Loss of signal: in TRAINED, the last window failed N_MIN or the least data level, and the codes hold.</p>

#### adapt_fail field

<p>Adaptation time-out or a code at its rail.</p>

#### cal_fail field

<p>Calibration failure per slicer: 0 s0P, 1 s0N, 2 s1P, 3 s1N, 4 s2P, 5 s2N, 6 s3P, 7 s3N, 8 error slicer.</p>

### train_cycles register

- Absolute Address: 0x24
- Base Offset: 0x24
- Size: 0x4

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
|23:0|  cycles  |   r  |  —  |  — |

#### cycles field

<p>Word clocks from the start of training (reset or start) to TRAINED; it stops counting in TRAINED or FAILED.</p>

### taps register

- Absolute Address: 0x28
- Base Offset: 0x28
- Size: 0x4

| Bits|Identifier|Access|Reset|Name|
|-----|----------|------|-----|----|
| 5:0 |    h1    |   r  |  —  |  — |
| 13:8|    h2    |   r  |  —  |  — |
|21:16|    h3    |   r  |  —  |  — |

#### h1 field

<p>h1 magnitude on the lane's port.</p>

#### h2 field

<p>h2, sign-magnitude, on the lane's port.</p>

#### h3 field

<p>h3, sign-magnitude, on the lane's port.</p>

### levels register

- Absolute Address: 0x2C
- Base Offset: 0x2C
- Size: 0x4

| Bits|Identifier|Access|Reset|Name|
|-----|----------|------|-----|----|
| 8:0 |   plus   |   r  |  —  |  — |
|24:16|   minus  |   r  |  —  |  — |

#### plus field

<p>T+, the level of 1 after 1, sign-magnitude.</p>

#### minus field

<p>T-, the level of 1 after 0, sign-magnitude.</p>

### threshold register

- Absolute Address: 0x30
- Base Offset: 0x30
- Size: 0x4

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 8:0|    thr   |   r  |  —  |  — |

#### thr field

<p>The error threshold T on the lane's port, sign-magnitude.</p>

### trim register

- Absolute Address: 0x40
- Base Offset: 0x40
- Size: 0x4
- Array Dimensions: [9]
- Array Stride: 0x4
- Total Size: 0x24

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 6:0|   code   |   r  |  —  |  — |

#### code field

<p>Trim code on the lane's port, sign-magnitude.</p>

### trim register

- Absolute Address: 0x44
- Base Offset: 0x40
- Size: 0x4
- Array Dimensions: [9]
- Array Stride: 0x4
- Total Size: 0x24

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 6:0|   code   |   r  |  —  |  — |

#### code field

<p>Trim code on the lane's port, sign-magnitude.</p>

### trim register

- Absolute Address: 0x48
- Base Offset: 0x40
- Size: 0x4
- Array Dimensions: [9]
- Array Stride: 0x4
- Total Size: 0x24

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 6:0|   code   |   r  |  —  |  — |

#### code field

<p>Trim code on the lane's port, sign-magnitude.</p>

### trim register

- Absolute Address: 0x4C
- Base Offset: 0x40
- Size: 0x4
- Array Dimensions: [9]
- Array Stride: 0x4
- Total Size: 0x24

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 6:0|   code   |   r  |  —  |  — |

#### code field

<p>Trim code on the lane's port, sign-magnitude.</p>

### trim register

- Absolute Address: 0x50
- Base Offset: 0x40
- Size: 0x4
- Array Dimensions: [9]
- Array Stride: 0x4
- Total Size: 0x24

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 6:0|   code   |   r  |  —  |  — |

#### code field

<p>Trim code on the lane's port, sign-magnitude.</p>

### trim register

- Absolute Address: 0x54
- Base Offset: 0x40
- Size: 0x4
- Array Dimensions: [9]
- Array Stride: 0x4
- Total Size: 0x24

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 6:0|   code   |   r  |  —  |  — |

#### code field

<p>Trim code on the lane's port, sign-magnitude.</p>

### trim register

- Absolute Address: 0x58
- Base Offset: 0x40
- Size: 0x4
- Array Dimensions: [9]
- Array Stride: 0x4
- Total Size: 0x24

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 6:0|   code   |   r  |  —  |  — |

#### code field

<p>Trim code on the lane's port, sign-magnitude.</p>

### trim register

- Absolute Address: 0x5C
- Base Offset: 0x40
- Size: 0x4
- Array Dimensions: [9]
- Array Stride: 0x4
- Total Size: 0x24

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 6:0|   code   |   r  |  —  |  — |

#### code field

<p>Trim code on the lane's port, sign-magnitude.</p>

### trim register

- Absolute Address: 0x60
- Base Offset: 0x40
- Size: 0x4
- Array Dimensions: [9]
- Array Stride: 0x4
- Total Size: 0x24

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 6:0|   code   |   r  |  —  |  — |

#### code field

<p>Trim code on the lane's port, sign-magnitude.</p>

### prbs_control register

- Absolute Address: 0x70
- Base Offset: 0x70
- Size: 0x4

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
|  0 |  select  |  rw  | 0x0 |  — |
|  1 |   clear  |  rw  | 0x0 |  — |

#### select field

<p>Checker reported in prbs_status and prbs_errors: 0 PRBS7, 1 PRBS31.</p>

#### clear field

<p>Write 1 to clear both checkers' error counts. Reads 0.</p>

### prbs_status register

- Absolute Address: 0x74
- Base Offset: 0x74
- Size: 0x4

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
|  0 |   lock   |   r  |  —  |  — |

#### lock field

<p>The selected checker is locked.</p>

### prbs_errors register

- Absolute Address: 0x78
- Base Offset: 0x78
- Size: 0x4

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
|31:0|   count  |   r  |  —  |  — |

#### count field

<p>Bit errors counted by the selected checker while locked (saturating).</p>

### manual_taps register

- Absolute Address: 0x80
- Base Offset: 0x80
- Size: 0x4

| Bits|Identifier|Access|Reset|Name|
|-----|----------|------|-----|----|
| 5:0 |    h1    |  rw  | 0x0 |  — |
| 13:8|    h2    |  rw  | 0x0 |  — |
|21:16|    h3    |  rw  | 0x0 |  — |

#### h1 field

<p>h1 magnitude in manual mode.</p>

#### h2 field

<p>h2, sign-magnitude, in manual mode.</p>

#### h3 field

<p>h3, sign-magnitude, in manual mode.</p>

### manual_threshold register

- Absolute Address: 0x84
- Base Offset: 0x84
- Size: 0x4

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 8:0|    thr   |  rw  | 0x0 |  — |
| 16 |    cal   |  rw  | 0x0 |  — |
| 17 |    frc   |  rw  | 0x0 |  — |
| 18 |   fsel   |  rw  | 0x0 |  — |

#### thr field

<p>Error threshold T, sign-magnitude, in manual mode.</p>

#### cal field

<p>cal in manual mode.</p>

#### frc field

<p>frc in manual mode.</p>

#### fsel field

<p>fsel in manual mode.</p>

### manual_trim register

- Absolute Address: 0xA0
- Base Offset: 0xA0
- Size: 0x4
- Array Dimensions: [9]
- Array Stride: 0x4
- Total Size: 0x24

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 6:0|   code   |  rw  | 0x0 |  — |

#### code field

<p>Trim code, sign-magnitude, in manual mode.</p>

### manual_trim register

- Absolute Address: 0xA4
- Base Offset: 0xA0
- Size: 0x4
- Array Dimensions: [9]
- Array Stride: 0x4
- Total Size: 0x24

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 6:0|   code   |  rw  | 0x0 |  — |

#### code field

<p>Trim code, sign-magnitude, in manual mode.</p>

### manual_trim register

- Absolute Address: 0xA8
- Base Offset: 0xA0
- Size: 0x4
- Array Dimensions: [9]
- Array Stride: 0x4
- Total Size: 0x24

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 6:0|   code   |  rw  | 0x0 |  — |

#### code field

<p>Trim code, sign-magnitude, in manual mode.</p>

### manual_trim register

- Absolute Address: 0xAC
- Base Offset: 0xA0
- Size: 0x4
- Array Dimensions: [9]
- Array Stride: 0x4
- Total Size: 0x24

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 6:0|   code   |  rw  | 0x0 |  — |

#### code field

<p>Trim code, sign-magnitude, in manual mode.</p>

### manual_trim register

- Absolute Address: 0xB0
- Base Offset: 0xA0
- Size: 0x4
- Array Dimensions: [9]
- Array Stride: 0x4
- Total Size: 0x24

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 6:0|   code   |  rw  | 0x0 |  — |

#### code field

<p>Trim code, sign-magnitude, in manual mode.</p>

### manual_trim register

- Absolute Address: 0xB4
- Base Offset: 0xA0
- Size: 0x4
- Array Dimensions: [9]
- Array Stride: 0x4
- Total Size: 0x24

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 6:0|   code   |  rw  | 0x0 |  — |

#### code field

<p>Trim code, sign-magnitude, in manual mode.</p>

### manual_trim register

- Absolute Address: 0xB8
- Base Offset: 0xA0
- Size: 0x4
- Array Dimensions: [9]
- Array Stride: 0x4
- Total Size: 0x24

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 6:0|   code   |  rw  | 0x0 |  — |

#### code field

<p>Trim code, sign-magnitude, in manual mode.</p>

### manual_trim register

- Absolute Address: 0xBC
- Base Offset: 0xA0
- Size: 0x4
- Array Dimensions: [9]
- Array Stride: 0x4
- Total Size: 0x24

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 6:0|   code   |  rw  | 0x0 |  — |

#### code field

<p>Trim code, sign-magnitude, in manual mode.</p>

### manual_trim register

- Absolute Address: 0xC0
- Base Offset: 0xA0
- Size: 0x4
- Array Dimensions: [9]
- Array Stride: 0x4
- Total Size: 0x24

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 6:0|   code   |  rw  | 0x0 |  — |

#### code field

<p>Trim code, sign-magnitude, in manual mode.</p>
