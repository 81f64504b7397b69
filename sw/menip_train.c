/* =============================================================================
 * menip_train.c        Menip training over register reads and writes
 * ============================================================================= */

#include "menip_train.h"
#include "menip_registers.h"

#include <stddef.h>

/* -----------------------------------------------------------------------------
 * Plan
 * ----------------------------------------------------------------------------- */

/* The trim step runs twice, once per target, and the far transmitter must
 * hold the matching mid pattern through each half. Timing runs ahead of the
 * alignment step because the untrained delay code can sample outside the
 * eye, where no rotation wins. The scan aligns again at every code itself,
 * and the alignment step after it confirms the trained clock. */
struct part {
    enum menip_step step;
    unsigned        pattern;   /* transmitter's pattern, 0 for none */
    uint32_t        select;    /* CONTROL trim select during the part */
};

static const struct part plan[] = {
    { MENIP_STEP_IMPEDANCE, 0u,                    0u },
    { MENIP_STEP_TRIM,      MENIP_PATTERN_MID_H,   MENIP_CONTROL_TRIM_H },
    { MENIP_STEP_TRIM,      MENIP_PATTERN_MID_L,   MENIP_CONTROL_TRIM_L },
    { MENIP_STEP_TIMING,    MENIP_PATTERN_ALIGN,   0u },
    { MENIP_STEP_ALIGN,     MENIP_PATTERN_ALIGN,   0u },
    { MENIP_STEP_PRBS,      MENIP_PATTERN_PRBS,    0u },
};

#define PARTS (sizeof plan / sizeof plan[0])
#define MAX_JOBS 8u
#define SELECT_BOTH (MENIP_CONTROL_TRIM_H | MENIP_CONTROL_TRIM_L)

/* -----------------------------------------------------------------------------
 * Jobs: one step started on one die and polled to its end
 * ----------------------------------------------------------------------------- */

enum job_state { JOB_IDLE, JOB_STARTING, JOB_RUNNING, JOB_FINISHED };

struct job {
    struct menip_die  *die;
    struct menip_die  *transmitter;
    unsigned           link;
    const struct part *part;
    enum job_state     state;
    unsigned           polls;
    unsigned           attempts;
    enum menip_outcome outcome;
    unsigned           cause;
    uint32_t           trim_fail;
};

static uint32_t get(struct menip_die *die, uint32_t address)
{
    return die->read(die->context, address);
}

static void put(struct menip_die *die, uint32_t address, uint32_t value)
{
    die->write(die->context, address, value);
}

/* Pattern written, then read back until the transmitter sends it */
static int set_pattern(struct menip_die *die, unsigned pattern, unsigned poll_limit)
{
    unsigned polls;

    put(die, MENIP_PATTERN, pattern);
    for (polls = 0; polls < poll_limit; polls++) {
        if (MENIP_PATTERN_SENT(get(die, MENIP_PATTERN)) == pattern)
            return 1;
    }
    return 0;
}

static void start_job(struct job *job, unsigned poll_limit)
{
    uint32_t select = job->part->select ? job->part->select : SELECT_BOTH;

    job->attempts++;
    job->polls = 0;
    job->cause = 0;
    job->trim_fail = 0;
    if (job->transmitter && job->part->pattern &&
        !set_pattern(job->transmitter, job->part->pattern, poll_limit)) {
        job->outcome = MENIP_NO_PATTERN;
        job->state = JOB_FINISHED;
        return;
    }
    put(job->die, MENIP_CONTROL, select | MENIP_CONTROL_START(job->part->step));
    job->state = JOB_STARTING;
}

/* A start counts once STATUS shows the step busy. Its result is read only
 * after BUSY falls, so an old DONE bit is never taken for a new pass. */
static void poll_job(struct job *job, unsigned poll_limit)
{
    uint32_t status = get(job->die, MENIP_STATUS);
    int busy = (status & MENIP_STATUS_BUSY) != 0;
    int ours = MENIP_STATUS_STEP(status) == (uint32_t)job->part->step;

    job->polls++;
    if (job->state == JOB_STARTING) {
        if (busy && ours)
            job->state = JOB_RUNNING;
        else if (job->polls >= poll_limit) {
            job->outcome = MENIP_NO_ANSWER;
            job->state = JOB_FINISHED;
        }
        return;
    }

    if (busy) {
        if (job->polls >= poll_limit) {
            put(job->die, MENIP_CONTROL, SELECT_BOTH | MENIP_CONTROL_ABORT);
            job->outcome = MENIP_NO_ANSWER;
            job->state = JOB_FINISHED;
        }
        return;
    }

    if (status & MENIP_STATUS_DONE(job->part->step)) {
        job->outcome = MENIP_PASS;
    } else if (MENIP_STATUS_FAILED(status) == (uint32_t)job->part->step) {
        job->outcome = MENIP_FAIL;
        job->cause = MENIP_STATUS_CAUSE(status);
        if (job->part->step == MENIP_STEP_TRIM)
            job->trim_fail = get(job->die, MENIP_TRIM_FAIL);
    } else {
        job->outcome = MENIP_NO_ANSWER;
    }
    job->state = JOB_FINISHED;
}

/* Every job runs at once, and a failed job is started again on its own up
 * to the retry count. Returns the index of a failed job, or count. */
static unsigned run_jobs(struct job *jobs, unsigned count, const struct menip_settings *settings)
{
    unsigned attempt, index, pending;

    for (index = 0; index < count; index++)
        jobs[index].outcome = MENIP_NO_ANSWER;

    for (attempt = 0; attempt <= settings->retries; attempt++) {
        for (index = 0; index < count; index++) {
            if (jobs[index].outcome != MENIP_PASS)
                start_job(&jobs[index], settings->poll_limit);
        }

        do {
            pending = 0;
            for (index = 0; index < count; index++) {
                if (jobs[index].outcome != MENIP_PASS && jobs[index].state != JOB_FINISHED) {
                    poll_job(&jobs[index], settings->poll_limit);
                    pending++;
                }
            }
        } while (pending);

        pending = 0;
        for (index = 0; index < count; index++) {
            if (jobs[index].outcome != MENIP_PASS)
                pending++;
        }
        if (!pending)
            return count;
    }

    for (index = 0; index < count; index++) {
        if (jobs[index].outcome != MENIP_PASS)
            return index;
    }
    return count;
}

/* -----------------------------------------------------------------------------
 * Building the jobs of one part
 * ----------------------------------------------------------------------------- */

static int seen(struct job *jobs, unsigned count, struct menip_die *die)
{
    unsigned index;

    for (index = 0; index < count; index++) {
        if (jobs[index].die == die)
            return 1;
    }
    return 0;
}

static void add_job(struct job *jobs, unsigned *count, struct menip_die *die,
                    struct menip_die *transmitter, unsigned link, const struct part *part)
{
    struct job *job;

    if (*count >= MAX_JOBS || seen(jobs, *count, die))
        return;
    job = &jobs[(*count)++];
    job->die = die;
    job->transmitter = transmitter;
    job->link = link;
    job->part = part;
    job->state = JOB_IDLE;
    job->polls = 0;
    job->attempts = 0;
    job->outcome = MENIP_NO_ANSWER;
    job->cause = 0;
    job->trim_fail = 0;
}

/* The impedance step runs on every die, transmitters first, because their
 * driver codes set the levels that the receivers see. */
static unsigned build_jobs(struct job *jobs, struct menip_link *links, unsigned count,
                           const struct part *part)
{
    unsigned jobs_count = 0, index;

    if (part->step == MENIP_STEP_IMPEDANCE) {
        for (index = 0; index < count; index++)
            add_job(jobs, &jobs_count, links[index].transmitter, NULL, index, part);
        for (index = 0; index < count; index++)
            add_job(jobs, &jobs_count, links[index].receiver, NULL, index, part);
        return jobs_count;
    }
    for (index = 0; index < count; index++)
        add_job(jobs, &jobs_count, links[index].receiver, links[index].transmitter, index, part);
    return jobs_count;
}

static enum menip_outcome run_part(struct menip_link *links, unsigned count, const struct part *part,
                                   const struct menip_settings *settings, struct menip_report *report)
{
    struct job jobs[MAX_JOBS];
    unsigned jobs_count, failed, index, most = 0;

    jobs_count = build_jobs(jobs, links, count, part);
    failed = run_jobs(jobs, jobs_count, settings);

    for (index = 0; index < jobs_count; index++) {
        if (jobs[index].attempts > most)
            most = jobs[index].attempts;
    }
    if (most > report->attempts[part->step])
        report->attempts[part->step] = most;

    if (failed == jobs_count) {
        report->step_outcome[part->step] = MENIP_PASS;
        return MENIP_PASS;
    }
    report->outcome = jobs[failed].outcome;
    report->failed_step = part->step;
    report->failed_link = jobs[failed].link;
    report->cause = jobs[failed].cause;
    report->trim_fail = jobs[failed].trim_fail;
    report->step_outcome[part->step] = jobs[failed].outcome;
    return jobs[failed].outcome;
}

/* -----------------------------------------------------------------------------
 * Entry points
 * ----------------------------------------------------------------------------- */

void menip_default_settings(struct menip_settings *settings)
{
    settings->duty_ratio = 0;
    settings->half_ui = 0;
    settings->poll_limit = 20000u;
    settings->retries = 2u;
}

static void clear_report(struct menip_report *report)
{
    unsigned step;

    report->outcome = MENIP_PASS;
    report->failed_step = MENIP_STEP_NONE;
    report->failed_link = 0;
    report->cause = 0;
    report->trim_fail = 0;
    for (step = 0; step < MENIP_STEPS; step++) {
        report->attempts[step] = 0;
        report->step_outcome[step] = MENIP_NO_ANSWER;
    }
}

static void apply_die_settings(struct menip_die *die, const struct menip_settings *settings)
{
    uint32_t value;

    if (settings->duty_ratio == 0 && settings->half_ui == 0)
        return;
    value = get(die, MENIP_TIMING_CONFIG);
    if (settings->duty_ratio != 0) {
        value &= ~MENIP_DUTY_RATIO_MASK;
        value |= (uint32_t)settings->duty_ratio & MENIP_DUTY_RATIO_MASK;
    }
    if (settings->half_ui != 0) {
        value &= ~MENIP_HALF_UI_MASK;
        value |= MENIP_HALF_UI_FIELD(settings->half_ui);
    }
    put(die, MENIP_TIMING_CONFIG, value);
}

static void apply_settings(struct menip_link *links, unsigned count, const struct menip_settings *settings)
{
    unsigned index;

    for (index = 0; index < count; index++)
        apply_die_settings(links[index].receiver, settings);
}

enum menip_outcome menip_run_step(struct menip_link *links, unsigned count, enum menip_step step,
                                  const struct menip_settings *settings, struct menip_report *report)
{
    enum menip_outcome outcome = MENIP_PASS;
    unsigned part;

    clear_report(report);
    if (step == MENIP_STEP_TIMING)
        apply_settings(links, count, settings);
    for (part = 0; part < PARTS && outcome == MENIP_PASS; part++) {
        if (plan[part].step == step)
            outcome = run_part(links, count, &plan[part], settings, report);
    }
    return outcome;
}

enum menip_outcome menip_train(struct menip_link *links, unsigned count,
                               const struct menip_settings *settings, struct menip_report *report)
{
    enum menip_outcome outcome;
    unsigned part, index;

    clear_report(report);
    apply_settings(links, count, settings);
    for (part = 0; part < PARTS; part++) {
        outcome = run_part(links, count, &plan[part], settings, report);
        if (outcome != MENIP_PASS)
            return outcome;
    }

    /* payload on every transmitter, then READY on every receiver */
    for (index = 0; index < count; index++) {
        if (!set_pattern(links[index].transmitter, MENIP_PATTERN_PAYLOAD, settings->poll_limit)) {
            report->outcome = MENIP_NO_PATTERN;
            report->failed_link = index;
            return MENIP_NO_PATTERN;
        }
    }
    for (index = 0; index < count; index++) {
        if (!(get(links[index].receiver, MENIP_STATUS) & MENIP_STATUS_READY)) {
            report->outcome = MENIP_NO_ANSWER;
            report->failed_link = index;
            return MENIP_NO_ANSWER;
        }
    }
    return MENIP_PASS;
}

/* The schedule's timing step takes the duty ratio and the half UI from
 * TIMING_CONFIG, whose reset values are a typical corner's, so they are
 * written first. */
enum menip_outcome menip_start_schedule(struct menip_die *die, const struct menip_settings *settings)
{
    unsigned polls;

    apply_die_settings(die, settings);
    put(die, MENIP_CONTROL, SELECT_BOTH | MENIP_CONTROL_START_ALL);
    for (polls = 0; polls < settings->poll_limit; polls++) {
        if (get(die, MENIP_STATUS) & MENIP_STATUS_SCHEDULE)
            return MENIP_PASS;
    }
    return MENIP_NO_ANSWER;
}

void menip_read_codes(struct menip_die *die, struct menip_codes *codes)
{
    unsigned pair, phase;
    uint32_t high, low;

    codes->zp = get(die, MENIP_ZP) & 63u;
    codes->zn = get(die, MENIP_ZN) & 63u;
    codes->rzn = get(die, MENIP_RZN) & 63u;
    codes->dc = get(die, MENIP_DC) & 15u;
    codes->dl = get(die, MENIP_DL) & 127u;
    for (pair = 0; pair < 4; pair++) {
        high = get(die, MENIP_TRIM_H(pair));
        low = get(die, MENIP_TRIM_L(pair));
        for (phase = 0; phase < 4; phase++) {
            codes->trim_h[pair][phase] = MENIP_TRIM_FIELD(high, phase);
            codes->trim_l[pair][phase] = MENIP_TRIM_FIELD(low, phase);
        }
    }
}

const char *menip_step_name(enum menip_step step)
{
    switch (step) {
    case MENIP_STEP_IMPEDANCE: return "impedance";
    case MENIP_STEP_TRIM:      return "trim";
    case MENIP_STEP_ALIGN:     return "alignment";
    case MENIP_STEP_TIMING:    return "timing";
    case MENIP_STEP_PRBS:      return "prbs";
    default:                   return "none";
    }
}

const char *menip_outcome_name(enum menip_outcome outcome)
{
    switch (outcome) {
    case MENIP_PASS:       return "pass";
    case MENIP_FAIL:       return "fail";
    case MENIP_NO_ANSWER:  return "no_answer";
    case MENIP_NO_PATTERN: return "no_pattern";
    default:               return "unknown";
    }
}
