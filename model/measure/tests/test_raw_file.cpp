// ============================================================================
// test_raw_file.cpp  ngspice raw-file reader on made and damaged files
// ============================================================================
#define BOOST_TEST_MODULE raw_file
#include <boost/test/included/unit_test.hpp>

#include "raw_file.hpp"
#include "waveform.hpp"

#include <cmath>
#include <string>

using namespace hairline;

namespace {

const std::string kCases = HAIRLINE_RAW_CASES;

// Throws std::runtime_error whose message holds the given text.
void check_fails(const std::string& file, const std::string& text)
{
    try {
        RawFile::read(kCases + "/" + file);
        BOOST_ERROR(file + " was read without error");
    } catch (const std::runtime_error& error) {
        BOOST_TEST_INFO(file << ": " << error.what());
        BOOST_TEST(std::string(error.what()).find(text) != std::string::npos);
    }
}

void check_parse_fails(const std::string& contents, const std::string& text)
{
    try {
        RawFile::parse(contents, "inline");
        BOOST_ERROR("inline raw data was read without error");
    } catch (const std::runtime_error& error) {
        BOOST_TEST_INFO(error.what());
        BOOST_TEST(std::string(error.what()).find(text) != std::string::npos);
    }
}

std::string plot(const std::string& name, const std::string& first_type, const std::string& values)
{
    return "Title: inline\nPlotname: " + name + "\nFlags: real\nNo. Variables: 2\nNo. Points: 2\n"
           "Variables:\n\t0\t" + (first_type == "time" ? "time" : "v(a)") + "\t" + first_type +
           "\n\t1\tv(b)\tvoltage\nValues:\n" + values;
}

// Response of the RC (100 ps) to the 0 to 0.7 V ramp from 100 to 200 ps
double rc_response(double t)
{
    const double tau = 100e-12, slope = 0.7 / 100e-12;
    if (t <= 100e-12)
        return 0.0;
    if (t <= 200e-12)
        return slope * ((t - 100e-12) - tau * (1.0 - std::exp(-(t - 100e-12) / tau)));
    return 0.7 - slope * tau * (1.0 - std::exp(-1.0)) * std::exp(-(t - 200e-12) / tau);
}

}  // namespace

// ============================================================================
// Files made by ngspice
// ============================================================================

BOOST_AUTO_TEST_CASE(binary_header)
{
    const RawFile raw = RawFile::read(kCases + "/rc_step_binary.rawfile");
    BOOST_TEST(raw.plot().title == "rc step and resistive supply load for the raw-file tests");
    BOOST_TEST(raw.plot().plotname == "Transient Analysis");
    BOOST_TEST(raw.points() == 114u);
    BOOST_REQUIRE(raw.plot().variables.size() == 6u);
    BOOST_TEST(raw.plot().variables[2].name == "v(out)");
    BOOST_TEST(raw.plot().variables[4].name == "i(vdd)");
    BOOST_TEST(raw.plot().variables[4].type == "current");
    BOOST_TEST(raw.time().front() == 0.0);
    BOOST_TEST(raw.time().back() == 1e-9, boost::test_tools::tolerance(1e-12));
}

BOOST_AUTO_TEST_CASE(binary_values)
{
    const RawFile raw = RawFile::read(kCases + "/rc_step_binary.rawfile");
    const auto& time = raw.time();

    for (double volts : raw.vector("v(vdd)"))
        BOOST_TEST(volts == 0.7, boost::test_tools::tolerance(1e-12));

    // ngspice's sign: the supply delivers 0.7 mA and reads negative
    for (double amps : raw.vector("i(vdd)"))
        BOOST_TEST(amps == -0.7e-3, boost::test_tools::tolerance(1e-9));

    BOOST_TEST(interpolate(time, raw.vector("v(in)"), 150e-12) == 0.35, boost::test_tools::tolerance(1e-9));
    BOOST_TEST(interpolate(time, raw.vector("v(in)"), 50e-12) == 0.0);
    for (double t : {150e-12, 300e-12, 500e-12, 1e-9})
        BOOST_TEST(std::abs(interpolate(time, raw.vector("v(out)"), t) - rc_response(t)) < 2e-3);
}

BOOST_AUTO_TEST_CASE(ascii_matches_binary)
{
    const RawFile binary = RawFile::read(kCases + "/rc_step_binary.rawfile");
    const RawFile ascii = RawFile::read(kCases + "/rc_step_ascii.rawfile");
    BOOST_REQUIRE(ascii.points() == binary.points());
    BOOST_REQUIRE(ascii.plot().variables.size() == binary.plot().variables.size());
    for (std::size_t index = 0; index < binary.plot().variables.size(); ++index) {
        BOOST_TEST(ascii.plot().variables[index].name == binary.plot().variables[index].name);
        const auto& expected = binary.plot().columns[index];
        const auto& got = ascii.plot().columns[index];
        for (std::size_t point = 0; point < expected.size(); ++point)
            BOOST_TEST(std::abs(got[point] - expected[point]) <= 1e-14 * std::abs(expected[point]) + 1e-300);
    }
}

BOOST_AUTO_TEST_CASE(vector_names)
{
    const RawFile raw = RawFile::read(kCases + "/rc_step_binary.rawfile");
    const auto* out = &raw.vector("v(out)");
    BOOST_TEST(&raw.vector("out") == out);
    BOOST_TEST(&raw.vector("V(OUT)") == out);
    BOOST_TEST(&raw.vector(" v(out) ") == out);
    BOOST_TEST(&raw.vector("vdd#branch") == &raw.vector("i(vdd)"));
    BOOST_TEST(&raw.vector("I(Vdd)") == &raw.vector("i(vdd)"));
    BOOST_TEST(&raw.vector("v(vdd)") != &raw.vector("i(vdd)"));
    BOOST_TEST(&raw.vector("time") == &raw.time());
    BOOST_TEST(raw.has_vector("v(in)"));
    BOOST_TEST(!raw.has_vector("v(nosuch)"));
}

// ============================================================================
// Failures
// ============================================================================

BOOST_AUTO_TEST_CASE(missing_vector)
{
    const RawFile raw = RawFile::read(kCases + "/rc_step_binary.rawfile");
    BOOST_CHECK_THROW(raw.vector("v(nosuch)"), std::runtime_error);
    BOOST_CHECK_THROW(raw.vector("i(vout)"), std::runtime_error);

    const RawFile demux = RawFile::read(kCases + "/demux_words_no_q5.rawfile");
    BOOST_TEST(demux.has_vector("v(q4)"));
    BOOST_TEST(!demux.has_vector("v(q5)"));
    BOOST_CHECK_THROW(demux.vector("q5"), std::runtime_error);
}

BOOST_AUTO_TEST_CASE(damaged_files)
{
    check_fails("rc_step_truncated.rawfile", "truncated");
    check_fails("rc_step_header_cut.rawfile", "truncated in the header");
    check_fails("rc_step_ascii_truncated.rawfile", "truncated");
    check_fails("rc_step_bad_header.rawfile", "garbled header");
    check_fails("rc_step_bad_number.rawfile", "garbled number");
    check_fails("rc_step_nan.rawfile", "not finite");
    check_fails("rc_step_extra_points.rawfile", "point count does not match");
    check_fails("rc_step_missing_points.rawfile", "point count does not match");
    check_fails("no_such.rawfile", "cannot open");
}

BOOST_AUTO_TEST_CASE(damaged_inline_data)
{
    const std::string good = " 0\t0\n\t1\n\n 1\t1e-12\n\t2\n";
    BOOST_TEST(RawFile::parse(plot("Transient Analysis", "time", good), "inline").points() == 2u);

    check_parse_fails("", "does not begin with 'Title:'");
    check_parse_fails("Plotname: x\n", "does not begin with 'Title:'");
    check_parse_fails(plot("Transient Analysis", "time", " 0\t0\n\t1\n\n 1\t0.5e-12\n"), "truncated");
    check_parse_fails(plot("Transient Analysis", "time", " 0\t0\n\t1\n\n 2\t1e-12\n\t2\n"), "garbled point index");
    check_parse_fails(plot("Transient Analysis", "time", " 0\t1e-12\n\t1\n\n 1\t0\n\t2\n"), "time runs backwards");
    check_parse_fails(plot("Transient Analysis", "time", " 0\t0\n\t1\n\n 1\t1e-12\n\t2\n 2\t2e-12\n\t3\n"),
                      "point count does not match");
    check_parse_fails(plot("Transient Analysis", "time", " 0\t0\n\tnan\n\n 1\t1e-12\n\t2\n"), "not finite");
    check_parse_fails(plot("Transient Analysis", "time", " 0\t0\n\t1\n\n 1\t1e-12\n\t2x\n"), "garbled number");

    std::string complex = plot("AC Analysis", "frequency", good);
    complex.replace(complex.find("Flags: real"), 11, "Flags: complex");
    check_parse_fails(complex, "complex");

    std::string misnumbered = plot("Transient Analysis", "time", good);
    misnumbered.replace(misnumbered.find("\t1\tv(b)"), 2, "\t3");
    check_parse_fails(misnumbered, "garbled header: variable line");

    std::string unknown = plot("Transient Analysis", "time", good);
    unknown.replace(unknown.find("No. Points"), 10, "No. Pionts");
    check_parse_fails(unknown, "garbled header");
}

// ============================================================================
// Several plots in one file
// ============================================================================

BOOST_AUTO_TEST_CASE(transient_plot_is_chosen)
{
    const std::string op = plot("Operating Point", "voltage", " 0\t0.1\n\t0.2\n\n 1\t0.3\n\t0.4\n");
    const std::string tran = plot("Transient Analysis", "time", " 0\t0\n\t1\n\n 1\t1e-12\n\t2\n");

    const RawFile raw = RawFile::parse(op + tran, "inline");
    BOOST_TEST(raw.plot().plotname == "Transient Analysis");
    BOOST_TEST(raw.vector("v(b)")[1] == 2.0);

    check_parse_fails(op, "no transient plot");
    check_parse_fails(tran + tran, "2 transient plots");
    check_parse_fails(op + "garbage\n" + tran, "point count does not match");
}
