#include <cstdint>
#include <cstdio>
#include <memory>
#include "Vhoira_mash.h"
#include "verilated.h"

static int passed = 0, failed = 0;

static void check(bool ok, const char *what, const char *detail = "") {
    (ok ? passed : failed)++;
    std::printf("check %-58s %s%s%s\n", what, ok ? "ok" : "FAILED", *detail ? "  " : "", detail);
}

// reference model, one step a fb rise
struct Mash {
    static constexpr uint32_t M = 1u << 16;
    uint32_t e1 = 0, e2 = 0, e3 = 0;
    int c1q[2] = {0, 0}, c2q[2] = {0, 0}, c3q[2] = {0, 0};   // [0] = n-1, [1] = n-2
    uint32_t lfsr = 0x5A5A5A;
    int d_last = 0;
    int c2 = 0, c3 = 0;              // this cycle's carries
    int y = 0;
    int step(uint32_t frac) {
        int d = (frac != 0) ? int(lfsr & 1u) : 0;
        int64_t s1 = int64_t(e1) + frac + d - d_last;
        uint32_t s2 = e2 + e1, s3 = e3 + e2;
        int c1 = int(s1 >> 16);
        c2 = int(s2 >> 16);
        c3 = int(s3 >> 16);
        y = c1q[1] + c2q[0] - c2q[1] + c3 - 2 * c3q[0] + c3q[1];
        e1 = uint32_t(s1) & (M - 1); e2 = s2 & (M - 1); e3 = s3 & (M - 1);
        c1q[1] = c1q[0]; c1q[0] = c1;
        c2q[1] = c2q[0]; c2q[0] = c2;
        c3q[1] = c3q[0]; c3q[0] = c3;
        lfsr = ((lfsr << 1) | (((lfsr >> 22) ^ (lfsr >> 17)) & 1u)) & 0x7FFFFFu;
        d_last = d;
        return y;
    }
};

struct Bench {
    std::unique_ptr<VerilatedContext> context{new VerilatedContext};
    std::unique_ptr<Vhoira_mash> dut{new Vhoira_mash{context.get()}};
    void edge() {
        dut->fb = 1; dut->eval();
        dut->fb = 0; dut->eval();
    }
    void reset() {
        dut->fb = 0; dut->rst_n = 1; dut->eval();
        dut->rst_n = 0; dut->eval();
    }
};

static void run_case(Bench &b, const char *name, unsigned nint, unsigned frac) {
    constexpr uint64_t K = 1u << 16;
    char what[128], detail[160];
    std::printf("-- N = %s = %u + %u/65536 (fractional mode)\n", name, nint, frac);

    b.dut->nint = nint; b.dut->frac = frac; b.dut->en = 1;
    b.reset();
    std::snprintf(what, sizeof what, "N=%s: p = nint during reset", name);
    std::snprintf(detail, sizeof detail, "p = %u", unsigned(b.dut->p));
    check(b.dut->p == nint, what, detail);
    b.dut->rst_n = 1; b.dut->eval();
    std::snprintf(what, sizeof what, "N=%s: p = nint after reset, before the first fb edge", name);
    std::snprintf(detail, sizeof detail, "p = %u", unsigned(b.dut->p));
    check(b.dut->p == nint, what, detail);

    Mash ref;
    uint64_t mismatches = 0, out_of_range = 0, y_out_of_range = 0, first_bad = 0;
    int p_min = 99, p_max = -99, y_min = 99, y_max = -99;
    int64_t sum1 = 0, sum16 = 0;              // over cycles 3 .. K+2 and 3 .. 16K+2
    int B1 = 0, B16 = 0;
    int c2_last = 0, c3_last = 0;
    const uint64_t cycles = 16 * K + 2;
    for (uint64_t n = 1; n <= cycles; ++n) {
        b.edge();
        int p = b.dut->p;
        int y_ref = ref.step(frac);
        int y = p - int(nint);
        if (p != int(nint) + y_ref && mismatches++ == 0) first_bad = n;
        if (p < 5 || p > 15) out_of_range++;
        if (y < -3 || y > 4) y_out_of_range++;
        p_min = p < p_min ? p : p_min; p_max = p > p_max ? p : p_max;
        y_min = y < y_min ? y : y_min; y_max = y > y_max ? y : y_max;
        if (n >= 3) {
            if (n <= K + 2) sum1 += p;
            sum16 += p;
        }
        // boundary term B = c2[end-1] + c3[end] - c3[end-1]
        if (n == K + 2) B1 = c2_last + ref.c3 - c3_last;
        if (n == cycles) B16 = c2_last + ref.c3 - c3_last;
        c2_last = ref.c2; c3_last = ref.c3;
    }
    std::snprintf(what, sizeof what, "N=%s: p matches the reference model, %llu cycles", name,
                  (unsigned long long)cycles);
    std::snprintf(detail, sizeof detail, "%llu mismatches, first at cycle %llu",
                  (unsigned long long)mismatches, (unsigned long long)first_bad);
    check(mismatches == 0, what, detail);
    std::snprintf(what, sizeof what, "N=%s: every ratio p in 5..15", name);
    std::snprintf(detail, sizeof detail, "p %d..%d", p_min, p_max);
    check(out_of_range == 0, what, detail);
    std::snprintf(what, sizeof what, "N=%s: every y in -3..+4", name);
    std::snprintf(detail, sizeof detail, "y %d..%d", y_min, y_max);
    check(y_out_of_range == 0, what, detail);

    const int64_t target1 = int64_t(K) * nint + frac;
    std::snprintf(what, sizeof what, "N=%s: sum p over 2^16 cycles = 2^16 nint + frac + B", name);
    std::snprintf(detail, sizeof detail, "sum %lld, 2^16 nint + frac %lld, B %d",
                  (long long)sum1, (long long)target1, B1);
    check(sum1 == target1 + B1, what, detail);
    std::snprintf(what, sizeof what, "N=%s: boundary term B in -1..2 (2^16 cycles)", name);
    std::snprintf(detail, sizeof detail, "mean - N = %+d / 2^16", int(sum1 - target1));
    check(B1 >= -1 && B1 <= 2, what, detail);
    std::snprintf(what, sizeof what, "N=%s: mean ratio over 2^16 cycles within 2^-16 of N", name);
    check(sum1 - target1 >= -1 && sum1 - target1 <= 1, what, detail);
    const int64_t target16 = 16 * target1;
    std::snprintf(what, sizeof what, "N=%s: sum p over 16 * 2^16 cycles = 16 (2^16 nint + frac) + B", name);
    std::snprintf(detail, sizeof detail, "sum %lld, target %lld, B %d", (long long)sum16,
                  (long long)target16, B16);
    check(sum16 == target16 + B16 && B16 >= -1 && B16 <= 2, what, detail);

    // integer mode after a run
    b.dut->en = 0;
    b.edge();
    uint64_t bad = 0;
    for (int n = 0; n < 1000; ++n) { b.edge(); if (b.dut->p != nint) bad++; }
    b.edge();
    std::snprintf(what, sizeof what, "N=%s: en = 0 after a run: p = nint for 1000 cycles", name);
    std::snprintf(detail, sizeof detail, "%llu cycles differ", (unsigned long long)bad);
    check(bad == 0 && b.dut->p == nint, what, detail);
}

int main(int argc, char **argv) {
    Verilated::commandArgs(argc, argv);
    Bench b;
    // random power-up state, so that the reset checks mean something
    b.context->randReset(2);
    b.context->randSeed(12345);
    b.dut.reset(new Vhoira_mash{b.context.get()});

    // reset without a fb edge
    b.dut->nint = 10; b.dut->frac = 24248; b.dut->en = 1; b.dut->fb = 0; b.dut->rst_n = 1;
    b.dut->eval();
    b.dut->rst_n = 0; b.dut->eval();
    check(b.dut->p == 10, "reset from a random state, no fb edge: p = nint = 10");

    run_case(b, "8.0", 8, 0);
    run_case(b, "8.99", 8, 64881);
    run_case(b, "10.37", 10, 24248);
    run_case(b, "11.0", 11, 0);

    // integer mode from reset
    b.dut->nint = 10; b.dut->frac = 24248; b.dut->en = 0;
    b.reset(); b.dut->rst_n = 1; b.dut->eval();
    uint64_t bad = 0;
    for (int n = 0; n < 1000; ++n) { b.edge(); if (b.dut->p != 10) bad++; }
    check(bad == 0, "integer mode (en = 0, frac = 24248): p = nint = 10 for 1000 cycles");

    b.dut->final();
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}
