// The Verilated logic behind its ports: word clocks, codes, flags and APB4 transfers.
#include "logic.hpp"

#include <cstddef>

#include "Vunaroll_logic.h"
#include "unaroll_regs.h"
#include "verilated.h"

namespace unaroll {

namespace {

// sign-magnitude, the top bit the sign (1 = negative)
int signed_code(unsigned value, int bits)
{
    const int magnitude = static_cast<int>(value & ((1u << (bits - 1)) - 1));
    return ((value >> (bits - 1)) & 1u) ? -magnitude : magnitude;
}

}  // namespace

int Flags::count() const
{
    int n = adapt_fail ? 1 : 0;
    for (unsigned v = cal_fail; v; v >>= 1) n += static_cast<int>(v & 1u);
    return n;
}

Logic::Logic() : context_(std::make_unique<VerilatedContext>())
{
    top_ = std::make_unique<Vunaroll_logic>(context_.get());
    top_->clk = 1;
    top_->rst_n = 1;
    top_->q = 0;
    top_->eq = 0;
    top_->s_apb_psel = 0;
    top_->s_apb_penable = 0;
    top_->s_apb_pwrite = 0;
    top_->s_apb_paddr = 0;
    top_->s_apb_pwdata = 0;
    top_->s_apb_pstrb = 0;
    top_->s_apb_pprot = 0;
    top_->eval();
}

Logic::~Logic() { top_->final(); }

void Logic::set_reset(bool active)
{
    top_->rst_n = active ? 0 : 1;
    top_->eval();
}

void Logic::clock(std::uint8_t q_early, std::uint8_t eq_early, std::uint8_t q_late, std::uint8_t eq_late)
{
    top_->q = q_early;
    top_->eq = eq_early & 3u;
    top_->clk = 0;
    top_->eval();

    top_->q = q_late;
    top_->eq = eq_late & 3u;
    const bool busy = !queue_.empty();
    if (busy) {
        const Transfer& t = queue_.front();
        top_->s_apb_psel = 1;
        top_->s_apb_penable = access_ ? 1 : 0;
        top_->s_apb_pwrite = t.write ? 1 : 0;
        top_->s_apb_paddr = t.address;
        top_->s_apb_pwdata = t.data;
        top_->s_apb_pstrb = t.write ? 0xf : 0;
    } else {
        top_->s_apb_psel = 0;
        top_->s_apb_penable = 0;
        top_->s_apb_pwrite = 0;
    }
    // pready is read before the rising edge; with no transfer nothing needs to settle there
    if (busy || idle_settle_) top_->eval();
    idle_settle_ = busy;
    const bool complete = busy && access_ && top_->s_apb_pready;
    const std::uint32_t prdata = top_->s_apb_prdata;
    const bool error = top_->s_apb_pslverr;
    top_->clk = 1;
    top_->eval();
    ++cycles_;

    if (complete) {
        const Transfer t = queue_.front();
        queue_.pop_front();
        access_ = false;
        if (error) fail("APB transfer to 0x" + std::to_string(t.address) + " ended with pslverr");
        if (!t.write) {
            results_[t.ticket] = prdata;
            done_[t.ticket] = true;
        }
    } else if (busy) {
        access_ = true;
    }
}

Codes Logic::codes() const
{
    Codes c;
    c.ctle = static_cast<int>(top_->ctle & 7u);
    c.cal = top_->cal;
    c.frc = top_->frc;
    c.fsel = top_->fsel;
    c.h1 = static_cast<int>(top_->h1 & 63u);
    c.h2 = signed_code(top_->h2, 6);
    c.h3 = signed_code(top_->h3, 6);
    c.thr = signed_code(top_->thr, 9);
    const std::uint64_t trim = top_->trim;
    for (std::size_t i = 0; i < kSlicers; ++i) c.trim[i] = signed_code(static_cast<unsigned>((trim >> (7 * i)) & 0x7fu), 7);
    return c;
}

Flags Logic::flags() const
{
    Flags f;
    f.trained = top_->trained;
    f.failed = top_->failed;
    f.los = top_->los;
    f.adapt_fail = top_->adapt_fail;
    f.cal_fail = top_->cal_fail & 0x1ffu;
    return f;
}

std::uint16_t Logic::word() const { return static_cast<std::uint16_t>(top_->word); }
std::uint8_t Logic::eword() const { return static_cast<std::uint8_t>(top_->eword & 0xfu); }

void Logic::write(std::uint32_t address, std::uint32_t data) { queue_.push_back({true, address, data, 0}); }

std::size_t Logic::read(std::uint32_t address)
{
    const std::size_t ticket = results_.size();
    results_.push_back(0);
    done_.push_back(false);
    queue_.push_back({false, address, 0, ticket});
    return ticket;
}

std::uint32_t Logic::result(std::size_t ticket) const
{
    if (ticket >= done_.size() || !done_[ticket]) fail("APB read " + std::to_string(ticket) + " has not completed");
    return results_[ticket];
}

namespace regs {

std::uint32_t control() { return offsetof(unaroll_regs_t, control); }
std::uint32_t status() { return offsetof(unaroll_regs_t, status); }
std::uint32_t prbs_control() { return offsetof(unaroll_regs_t, prbs_control); }
std::uint32_t prbs_status() { return offsetof(unaroll_regs_t, prbs_status); }
std::uint32_t prbs_errors() { return offsetof(unaroll_regs_t, prbs_errors); }

std::uint32_t control_start_ctle(int ctle)
{
    return UNAROLL_REGS__CONTROL__START_bm |
           ((static_cast<std::uint32_t>(ctle) << UNAROLL_REGS__CONTROL__CTLE_bp) & UNAROLL_REGS__CONTROL__CTLE_bm);
}

std::uint32_t prbs_select_clear(bool prbs31)
{
    return UNAROLL_REGS__PRBS_CONTROL__CLEAR_bm | (prbs31 ? UNAROLL_REGS__PRBS_CONTROL__SELECT_bm : 0u);
}

bool prbs_locked(std::uint32_t value) { return (value & UNAROLL_REGS__PRBS_STATUS__LOCK_bm) != 0; }

}  // namespace regs

}  // namespace unaroll
