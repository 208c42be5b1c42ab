// ============================================================================
// test_energy.cpp  energy per bit on constant and ramped supplies
// ============================================================================
#define BOOST_TEST_MODULE energy
#include <boost/test/included/unit_test.hpp>

#include "energy.hpp"
#include "raw_file.hpp"

using namespace hairline;
namespace tt = boost::test_tools;

namespace {

constexpr double kUi = 80e-12;

std::vector<double> time_axis()
{
    std::vector<double> time;
    for (int k = 0; k <= 1000; ++k)
        time.push_back(k * 10e-12);
    return time;
}

SupplyTerm constant(double volts, double amps)
{
    const std::size_t points = time_axis().size();
    return {std::vector<double>(points, volts), std::vector<double>(points, amps)};
}

}  // namespace

// 0.7 V and 2 mA drawn over 100 bits of 80 ps is 112 fJ a bit. ngspice gives
// the drawn current as -2 mA.
BOOST_AUTO_TEST_CASE(constant_supply)
{
    const auto time = time_axis();
    BOOST_TEST(energy_per_bit_pj(time, {constant(0.7, -2e-3)}, 0.0, 100 * kUi, kUi) == 0.112, tt::tolerance(1e-12));

    // a source that absorbs power gives a negative figure
    BOOST_TEST(energy_per_bit_pj(time, {constant(0.7, 2e-3)}, 0.0, 100 * kUi, kUi) == -0.112, tt::tolerance(1e-12));
}

// Window ends between samples are interpolated.
BOOST_AUTO_TEST_CASE(window_off_the_samples)
{
    const auto time = time_axis();
    BOOST_TEST(energy_per_bit_pj(time, {constant(0.7, -2e-3)}, 13.3e-12, 13.3e-12 + 10 * kUi, kUi) == 0.112,
               tt::tolerance(1e-12));
}

// 1.4 mW and 0.5 mW together
BOOST_AUTO_TEST_CASE(supplies_add)
{
    const auto time = time_axis();
    const double both = energy_per_bit_pj(time, {constant(0.7, -2e-3), constant(0.5, -1e-3)}, 0.0, 50 * kUi, kUi);
    BOOST_TEST(both == 0.152, tt::tolerance(1e-12));
}

// A supply ramping 0 to 1 V across the window at 1 mA averages 0.5 mW.
BOOST_AUTO_TEST_CASE(ramped_supply)
{
    const auto time = time_axis();
    const double window = 100 * kUi;
    SupplyTerm ramp;
    for (double t : time) {
        ramp.volts.push_back(t / window);
        ramp.amps.push_back(-1e-3);
    }
    BOOST_TEST(energy_per_bit_pj(time, {ramp}, 0.0, window, kUi) == 0.04, tt::tolerance(1e-12));
}

BOOST_AUTO_TEST_CASE(checks_that_cannot_run_fail)
{
    const auto time = time_axis();
    BOOST_CHECK_THROW(energy_per_bit_pj(time, {constant(0.7, -2e-3)}, 0.0, 100.5 * kUi, kUi), std::runtime_error);
    BOOST_CHECK_THROW(energy_per_bit_pj(time, {constant(0.7, -2e-3)}, 0.0, 200 * kUi, kUi), std::runtime_error);
    BOOST_CHECK_THROW(energy_per_bit_pj(time, {constant(0.7, -2e-3)}, -kUi, 10 * kUi, kUi), std::runtime_error);
    BOOST_CHECK_THROW(energy_per_bit_pj(time, {constant(0.7, -2e-3)}, 0.0, 0.0, kUi), std::runtime_error);
    BOOST_CHECK_THROW(energy_per_bit_pj(time, {}, 0.0, 10 * kUi, kUi), std::runtime_error);

    SupplyTerm short_current = constant(0.7, -2e-3);
    short_current.amps.pop_back();
    BOOST_CHECK_THROW(energy_per_bit_pj(time, {short_current}, 0.0, 10 * kUi, kUi), std::runtime_error);
}

// ============================================================================
// ngspice raw file
// ============================================================================
// rc_step.sp loads 0.7 V with 1 kOhm: 0.49 mW, so 39.2 fJ a bit at 80 ps.
BOOST_AUTO_TEST_CASE(raw_file_from_ngspice)
{
    const RawFile raw = RawFile::read(HAIRLINE_RAW_CASES "/rc_step_binary.rawfile");
    for (const char* spec : {"v(vdd):i(vdd)", "0.7:i(vdd)", "vdd:vdd#branch"})
        BOOST_TEST(energy_per_bit_pj(raw.time(), {supply_from_raw(raw, spec)}, 0.0, 800e-12, kUi) == 0.0392,
                   tt::tolerance(1e-9));

    BOOST_CHECK_THROW(supply_from_raw(raw, "v(vdd)"), std::runtime_error);
    BOOST_CHECK_THROW(supply_from_raw(raw, "v(vdd):i(vnone)"), std::runtime_error);
    BOOST_CHECK_THROW(supply_from_raw(raw, "v(none):i(vdd)"), std::runtime_error);
    BOOST_CHECK_THROW(supply_from_raw(raw, ":i(vdd)"), std::runtime_error);
}
