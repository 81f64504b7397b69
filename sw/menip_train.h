/* =============================================================================
 * menip_train.h        Menip training library interface
 * ============================================================================= */

#ifndef MENIP_TRAIN_H
#define MENIP_TRAIN_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* -----------------------------------------------------------------------------
 * Register access, supplied by the platform
 * ----------------------------------------------------------------------------- */

typedef uint32_t (*menip_read_t)(void *context, uint32_t address);
typedef void (*menip_write_t)(void *context, uint32_t address, uint32_t value);

struct menip_die {
    menip_read_t  read;
    menip_write_t write;
    void         *context;
};

/* A link is trained at its receiver, from the patterns of its transmitter.
 * Both may be the same die in loopback. */
struct menip_link {
    struct menip_die *receiver;
    struct menip_die *transmitter;
};

/* -----------------------------------------------------------------------------
 * Steps and outcomes
 * ----------------------------------------------------------------------------- */

enum menip_step {
    MENIP_STEP_NONE      = 0,
    MENIP_STEP_IMPEDANCE = 1,
    MENIP_STEP_TRIM      = 2,
    MENIP_STEP_ALIGN     = 3,
    MENIP_STEP_TIMING    = 4,
    MENIP_STEP_PRBS      = 5
};

#define MENIP_STEPS 6

enum menip_outcome {
    MENIP_PASS      = 0,
    MENIP_FAIL      = 1,   /* the logic reported the step failed */
    MENIP_NO_ANSWER = 2,   /* the step never started or never ended within the poll limit */
    MENIP_NO_PATTERN = 3   /* the transmitter did not take its pattern */
};

struct menip_settings {
    int      duty_ratio;   /* delay step over duty step at the corner, signed, 4 fraction bits; 0 keeps the register */
    unsigned half_ui;      /* delay codes in half a UI at the corner, 1 to 63; 0 keeps the register */
    unsigned poll_limit;   /* status reads per wait */
    unsigned retries;      /* further attempts of a failed step */
};

struct menip_report {
    enum menip_outcome outcome;
    enum menip_step    failed_step;
    unsigned           failed_link;
    unsigned           cause;                /* STATUS.CAUSE of the failed step */
    uint32_t           trim_fail;            /* TRIM_FAIL after a failed trim */
    unsigned           attempts[MENIP_STEPS];
    enum menip_outcome step_outcome[MENIP_STEPS];
};

/* -----------------------------------------------------------------------------
 * Codes found by training, as read back
 * ----------------------------------------------------------------------------- */

struct menip_codes {
    unsigned zp, zn, rzn, dc, dl;
    unsigned trim_h[4][4];   /* [pair][phase] */
    unsigned trim_l[4][4];
};

/* -----------------------------------------------------------------------------
 * Entry points
 * ----------------------------------------------------------------------------- */

void menip_default_settings(struct menip_settings *settings);

/* every step in order on every link, stopping at the first step that fails */
enum menip_outcome menip_train(struct menip_link *links, unsigned count,
                               const struct menip_settings *settings, struct menip_report *report);

/* one step on every link; the impedance step runs on every die of the links */
enum menip_outcome menip_run_step(struct menip_link *links, unsigned count, enum menip_step step,
                                  const struct menip_settings *settings, struct menip_report *report);

/* the die's own schedule started, with the settings written first; returns
 * once STATUS shows the schedule running */
enum menip_outcome menip_start_schedule(struct menip_die *die, const struct menip_settings *settings);

void menip_read_codes(struct menip_die *die, struct menip_codes *codes);

const char *menip_step_name(enum menip_step step);
const char *menip_outcome_name(enum menip_outcome outcome);

#ifdef __cplusplus
}
#endif

#endif
