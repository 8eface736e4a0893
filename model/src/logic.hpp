// The Verilated logic (rtl/, top unaroll_logic) as the model drives it: one call a word clock.
#pragma once

#include <cstdint>
#include <deque>
#include <memory>
#include <vector>

#include "lane.hpp"

class Vunaroll_logic;
class VerilatedContext;

namespace unaroll {

struct Flags {
    bool trained = false;
    bool failed = false;
    bool los = false;
    bool adapt_fail = false;
    unsigned cal_fail = 0;  // per slicer, as the trim index
    int count() const;      // cal_fail bits plus adapt_fail
};

class Logic {
public:
    Logic();
    ~Logic();
    Logic(const Logic&) = delete;
    Logic& operator=(const Logic&) = delete;

    void set_reset(bool active);  // rst_n low while active

    // One word clock: the earlier byte on clk's falling edge, the later one on its rising edge. An APB
    // transfer that is queued moves by one phase.
    void clock(std::uint8_t q_early, std::uint8_t eq_early, std::uint8_t q_late, std::uint8_t eq_late);

    Codes codes() const;  // the lane's codes as the ports drive them
    Flags flags() const;
    std::uint16_t word() const;
    std::uint8_t eword() const;

    // APB4 transfers, queued and run one after another, one phase a word clock.
    void write(std::uint32_t address, std::uint32_t data);
    std::size_t read(std::uint32_t address);  // a ticket for result()
    bool idle() const { return queue_.empty(); }
    std::uint32_t result(std::size_t ticket) const;

private:
    struct Transfer {
        bool write = false;
        std::uint32_t address = 0, data = 0;
        std::size_t ticket = 0;
    };

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vunaroll_logic> top_;
    std::deque<Transfer> queue_;
    bool access_ = false;       // the head transfer is in its access phase
    bool idle_settle_ = false;  // the bus was driven last word clock: settle it once more
    std::vector<std::uint32_t> results_;
    std::vector<bool> done_;
    long cycles_ = 0;
};

// Register addresses and fields, from rtl/regs.rdl (through peakrdl c-header at build time).
namespace regs {
std::uint32_t control();
std::uint32_t status();
std::uint32_t prbs_control();
std::uint32_t prbs_status();
std::uint32_t prbs_errors();
std::uint32_t control_start_ctle(int ctle);   // control value: start training at this CTLE code
std::uint32_t prbs_select_clear(bool prbs31);  // prbs_control value: select a checker, clear the counts
bool prbs_locked(std::uint32_t prbs_status_value);
}  // namespace regs

}  // namespace unaroll
