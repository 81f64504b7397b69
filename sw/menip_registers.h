/* =============================================================================
 * menip_registers.h        Menip logic APB register map
 * ============================================================================= */

#ifndef MENIP_REGISTERS_H
#define MENIP_REGISTERS_H

/* -----------------------------------------------------------------------------
 * Addresses
 * ----------------------------------------------------------------------------- */

#define MENIP_CONTROL            0x00u
#define MENIP_STATUS             0x04u
#define MENIP_PATTERN            0x08u
#define MENIP_TIMEOUT_IMPEDANCE  0x10u
#define MENIP_TIMEOUT_TRIM       0x14u
#define MENIP_TIMEOUT_ALIGN      0x18u
#define MENIP_TIMEOUT_TIMING     0x1Cu
#define MENIP_TIMEOUT_PRBS       0x20u
#define MENIP_ZQ_CONFIG          0x24u
#define MENIP_RX_CONFIG          0x28u
#define MENIP_TIMING_CONFIG      0x2Cu
#define MENIP_PRBS_CONFIG        0x30u
#define MENIP_ZP                 0x40u
#define MENIP_ZN                 0x44u
#define MENIP_RZN                0x48u
#define MENIP_DC                 0x4Cu
#define MENIP_DL                 0x50u
#define MENIP_TRIM_H(pair)       (0x60u + 4u * (unsigned)(pair))
#define MENIP_TRIM_L(pair)       (0x70u + 4u * (unsigned)(pair))
#define MENIP_TRIM_FAIL          0x80u
#define MENIP_ALIGN_STATUS       0x84u
#define MENIP_WINDOW_EVEN        0x88u
#define MENIP_WINDOW_ODD         0x8Cu
#define MENIP_PRBS_ERRORS        0x90u
#define MENIP_PRBS_STATUS        0x94u

/* -----------------------------------------------------------------------------
 * CONTROL
 * ----------------------------------------------------------------------------- */

#define MENIP_CONTROL_START_ALL       (1u << 0)
#define MENIP_CONTROL_START(step)     (1u << (unsigned)(step))
#define MENIP_CONTROL_ABORT           (1u << 7)
#define MENIP_CONTROL_TRIM_H          (1u << 8)
#define MENIP_CONTROL_TRIM_L          (1u << 9)
#define MENIP_CONTROL_CLEAR_ERRORS    (1u << 16)

/* -----------------------------------------------------------------------------
 * STATUS
 * ----------------------------------------------------------------------------- */

#define MENIP_STATUS_STEP(value)      ((value) & 7u)
#define MENIP_STATUS_BUSY             (1u << 3)
#define MENIP_STATUS_READY            (1u << 4)
#define MENIP_STATUS_SCHEDULE         (1u << 5)
#define MENIP_STATUS_DONE(step)       (1u << (7u + (unsigned)(step)))
#define MENIP_STATUS_FAILED(value)    (((value) >> 16) & 7u)
#define MENIP_STATUS_CAUSE(value)     (((value) >> 20) & 15u)

/* STATUS.CAUSE */
#define MENIP_CAUSE_TIMEOUT           1u
#define MENIP_CAUSE_ZQ_VOTE           2u
#define MENIP_CAUSE_TRIM_RAIL         3u
#define MENIP_CAUSE_ALIGN             4u
#define MENIP_CAUSE_EDGE              5u
#define MENIP_CAUSE_DUTY              6u
#define MENIP_CAUSE_ABORT             7u
#define MENIP_CAUSE_PRBS              8u
#define MENIP_CAUSE_TRIM_CHECK        9u

/* -----------------------------------------------------------------------------
 * PATTERN
 * ----------------------------------------------------------------------------- */

#define MENIP_PATTERN_SCHEDULE   0u
#define MENIP_PATTERN_ZERO       1u
#define MENIP_PATTERN_MID_H      2u
#define MENIP_PATTERN_MID_L      3u
#define MENIP_PATTERN_ALIGN      4u
#define MENIP_PATTERN_PRBS       5u
#define MENIP_PATTERN_PAYLOAD    6u
#define MENIP_PATTERN_SENT(value) (((value) >> 8) & 7u)

/* -----------------------------------------------------------------------------
 * Fields of the settings and results
 * ----------------------------------------------------------------------------- */

#define MENIP_DUTY_RATIO_MASK    0xFFu
#define MENIP_DUTY_RATIO_RESET   0x16u
#define MENIP_HALF_UI_MASK       0x0300F000u
#define MENIP_HALF_UI_RESET      26u
#define MENIP_CODE_MOVING        (1u << 31)
#define MENIP_HALF_UI_FIELD(codes)     ((((codes) & 15u) << 12) | ((((codes) >> 4) & 3u) << 24))
#define MENIP_TRIM_MID                 64u
#define MENIP_TRIM_FIELD(word, phase)  (((word) >> (8u * (unsigned)(phase))) & 127u)
#define MENIP_WINDOW_FIRST(value)      ((value) & 127u)
#define MENIP_WINDOW_LAST(value)       (((value) >> 8) & 127u)
#define MENIP_WINDOW_FOUND             (1u << 16)
#define MENIP_ALIGN_ROTATION(value)    ((value) & 15u)
#define MENIP_ALIGN_ALIGNED            (1u << 8)
#define MENIP_PRBS_LOCKED              (1u << 0)

#endif
