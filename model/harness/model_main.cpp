// Lane model harness

#include <cerrno>
#include <cinttypes>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <map>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

#include "Vlane_model.h"
#include "verilated.h"

namespace {

const int POINTS_PER_WORD = 128 * 8;

struct Change {
    uint64_t word;
    std::string name;
    double value;
};

struct Settings {
    std::string params;
    uint64_t words = 64;
    int pattern = 0;
    double amplitude_uapp = 100.0;
    double extinction_db = 6.0;
    uint64_t prbs_seed = 0x7F;
    uint64_t noise_seed = 1;
    int reset_phase = 0;
    uint64_t reset_points = 512;
    std::string schedule;
    std::string trace;
    uint64_t trace_points = 0;
    std::vector<Change> changes;
};

[[noreturn]] void fail(const std::string& message) {
    std::fprintf(stderr, "model_run: %s\n", message.c_str());
    std::exit(2);
}

void usage() {
    std::printf(
        "usage: model_run --params FILE [options]\n"
        "  --words N              words to read after reset (default 64)\n"
        "  --pattern NAME         prbs7, prbs31, zeros or light (default prbs7)\n"
        "  --amplitude-uapp X     total photocurrent, uA peak to peak (default 100)\n"
        "  --extinction-db X      extinction ratio (default 6)\n"
        "  --prbs-seed N          PRBS seed, nonzero (default 0x7F)\n"
        "  --noise-seed N         noise seed (default 1)\n"
        "  --reset-phase P        divider phase after reset, 0 to 3 (default 0)\n"
        "  --reset-points N       grid points with rst high at the start (default 512)\n"
        "  --code S=C             DAC code C of sampler S (0 A even, 1 A odd, 2 B even ...)\n"
        "  --select-even S        even voter select, 0 votes, 1 to 3 pass A to C\n"
        "  --select-odd S         odd voter select\n"
        "  --offset S=V           extra offset V volts at sampler S\n"
        "  --schedule FILE        'WORD NAME VALUE' lines applied before word WORD is read\n"
        "  --trace FILE           write the first --trace-points grid points of sub-receiver A\n"
        "  --trace-points N       grid points to trace (default 4096 with --trace)\n");
}

double parse_real(const std::string& text, const std::string& what) {
    errno = 0;
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || errno != 0 || !std::isfinite(value))
        fail(what + ": '" + text + "' is not a number");
    return value;
}

uint64_t parse_count(const std::string& text, const std::string& what) {
    errno = 0;
    char* end = nullptr;
    if (text.empty() || text[0] == '-') fail(what + ": '" + text + "' is not a count");
    unsigned long long value = std::strtoull(text.c_str(), &end, 0);
    if (*end != '\0' || errno != 0) fail(what + ": '" + text + "' is not a count");
    return value;
}

int parse_pattern(const std::string& text) {
    if (text == "prbs7") return 0;
    if (text == "prbs31") return 1;
    if (text == "zeros") return 2;
    if (text == "light") return 3;
    fail("pattern '" + text + "' is not prbs7, prbs31, zeros or light");
}

// Split S=V into a sampler index and a value
std::pair<int, std::string> split_sampler(const std::string& text, const std::string& what) {
    size_t equals = text.find('=');
    if (equals == std::string::npos) fail(what + ": expected SAMPLER=VALUE, got '" + text + "'");
    uint64_t sampler = parse_count(text.substr(0, equals), what);
    if (sampler > 5) fail(what + ": sampler " + std::to_string(sampler) + " is not 0 to 5");
    return {static_cast<int>(sampler), text.substr(equals + 1)};
}

// Check a change's name and value, as given on the command line or in a schedule
void check_change(const Change& change, const std::string& where) {
    const std::string& name = change.name;
    bool code = name.size() == 5 && name.compare(0, 4, "code") == 0 && name[4] >= '0' && name[4] <= '5';
    bool offset = name.size() == 7 && name.compare(0, 6, "offset") == 0 && name[6] >= '0' && name[6] <= '5';
    bool integral = change.value == std::floor(change.value);
    if (code) {
        if (!integral || change.value < 0 || change.value > 127) fail(where + ": " + name + " must be 0 to 127");
    } else if (name == "select_even" || name == "select_odd") {
        if (!integral || change.value < 0 || change.value > 3) fail(where + ": " + name + " must be 0 to 3");
    } else if (name == "pattern") {
        if (!integral || change.value < 0 || change.value > 3) fail(where + ": pattern must be 0 to 3");
    } else if (name == "amplitude_uapp") {
        if (change.value < 0) fail(where + ": amplitude_uapp must not be negative");
    } else if (!offset) {
        fail(where + ": unknown setting '" + name + "'");
    }
}

Settings parse_arguments(int argc, char** argv) {
    Settings settings;
    for (int i = 1; i < argc; i++) {
        std::string option = argv[i];
        if (option == "--help" || option == "-h") {
            usage();
            std::exit(0);
        }
        if (i + 1 >= argc) fail("option " + option + " needs a value");
        std::string value = argv[++i];
        if (option == "--params") {
            settings.params = value;
        } else if (option == "--words") {
            settings.words = parse_count(value, option);
        } else if (option == "--pattern") {
            settings.pattern = parse_pattern(value);
        } else if (option == "--amplitude-uapp") {
            settings.amplitude_uapp = parse_real(value, option);
            if (settings.amplitude_uapp < 0) fail("--amplitude-uapp must not be negative");
        } else if (option == "--extinction-db") {
            settings.extinction_db = parse_real(value, option);
            if (!(settings.extinction_db > 0)) fail("--extinction-db must be above 0");
        } else if (option == "--prbs-seed") {
            settings.prbs_seed = parse_count(value, option);
            if (settings.prbs_seed == 0 || settings.prbs_seed >> 31) fail("--prbs-seed must be 1 to 2^31-1");
        } else if (option == "--noise-seed") {
            settings.noise_seed = parse_count(value, option);
        } else if (option == "--reset-phase") {
            uint64_t phase = parse_count(value, option);
            if (phase > 3) fail("--reset-phase must be 0 to 3");
            settings.reset_phase = static_cast<int>(phase);
        } else if (option == "--reset-points") {
            settings.reset_points = parse_count(value, option);
        } else if (option == "--code") {
            auto [sampler, code] = split_sampler(value, option);
            settings.changes.push_back({0, "code" + std::to_string(sampler), parse_real(code, option)});
        } else if (option == "--select-even" || option == "--select-odd") {
            settings.changes.push_back({0, option.substr(2, 6) + "_" + option.substr(9), parse_real(value, option)});
        } else if (option == "--offset") {
            auto [sampler, volts] = split_sampler(value, option);
            settings.changes.push_back({0, "offset" + std::to_string(sampler), parse_real(volts, option)});
        } else if (option == "--schedule") {
            settings.schedule = value;
        } else if (option == "--trace") {
            settings.trace = value;
            if (settings.trace_points == 0) settings.trace_points = 4096;
        } else if (option == "--trace-points") {
            settings.trace_points = parse_count(value, option);
        } else {
            fail("unknown option " + option);
        }
    }
    if (settings.params.empty()) fail("no --params FILE given");
    if (settings.words == 0) fail("--words must be at least 1");
    for (const Change& change : settings.changes) check_change(change, "command line");
    return settings;
}

// Read 'WORD NAME VALUE' lines
void read_schedule(Settings& settings) {
    std::ifstream file(settings.schedule);
    if (!file) fail("cannot open schedule " + settings.schedule);
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        number++;
        std::istringstream fields(line);
        std::string word, name, value, extra;
        if (!(fields >> word) || word[0] == '#') continue;
        std::string where = settings.schedule + " line " + std::to_string(number);
        if (!(fields >> name >> value) || (fields >> extra)) fail(where + " is not 'WORD NAME VALUE'");
        Change change{parse_count(word, where), name, parse_real(value, where)};
        check_change(change, where);
        settings.changes.push_back(change);
    }
}

void apply(Vlane_model& model, const Change& change) {
    const std::string& name = change.name;
    if (name.compare(0, 4, "code") == 0) {
        int sampler = name[4] - '0';
        uint64_t mask = uint64_t{0x7F} << (7 * sampler);
        model.codes = (model.codes & ~mask) | (static_cast<uint64_t>(change.value) << (7 * sampler));
    } else if (name == "select_even") {
        model.sel_even = static_cast<uint8_t>(change.value);
    } else if (name == "select_odd") {
        model.sel_odd = static_cast<uint8_t>(change.value);
    } else if (name == "pattern") {
        model.pattern = static_cast<uint8_t>(change.value);
    } else if (name == "amplitude_uapp") {
        model.amplitude_uapp = change.value;
    } else {
        model.sampler_offset_v[name[6] - '0'] = change.value;
    }
}

void apply_word(Vlane_model& model, const Settings& settings, uint64_t word) {
    for (const Change& change : settings.changes)
        if (change.word == word) apply(model, change);
}

}  // namespace

int main(int argc, char** argv) {
    Settings settings = parse_arguments(argc, argv);
    if (!settings.schedule.empty()) read_schedule(settings);

    // Pass the parameter file to the model as a plusarg
    std::vector<std::string> arguments{argv[0], "+model_params=" + settings.params};
    std::vector<const char*> pointers;
    for (const std::string& argument : arguments) pointers.push_back(argument.c_str());
    auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(static_cast<int>(pointers.size()), pointers.data());
    auto model = std::make_unique<Vlane_model>(context.get());

    // Set the inputs before the first evaluation
    model->tick = 0;
    model->rst = 1;
    model->reset_phase = static_cast<uint8_t>(settings.reset_phase);
    model->codes = 0;
    for (int sampler = 0; sampler < 6; sampler++) {
        model->codes |= uint64_t{64} << (7 * sampler);
        model->sampler_offset_v[sampler] = 0.0;
    }
    model->sel_even = 0;
    model->sel_odd = 0;
    model->pattern = static_cast<uint8_t>(settings.pattern);
    model->amplitude_uapp = settings.amplitude_uapp;
    model->extinction_db = settings.extinction_db;
    model->prbs_seed = static_cast<uint32_t>(settings.prbs_seed);
    model->noise_seed = settings.noise_seed;
    apply_word(*model, settings, 0);
    model->eval();

    std::FILE* trace = nullptr;
    if (!settings.trace.empty()) {
        trace = std::fopen(settings.trace.c_str(), "w");
        if (!trace) fail("cannot write trace " + settings.trace);
        std::fprintf(trace, "point time_s photocurrent_a linear_v sampler_input_v clk8\n");
    }

    static const char* pattern_names[] = {"prbs7", "prbs31", "zeros", "light"};
    std::printf("model_run: %" PRIu64 " words, %s at %g uApp, reset phase %d\n", settings.words,
                pattern_names[settings.pattern], settings.amplitude_uapp, settings.reset_phase);

    // Step the grid until enough words are read, with a bound on the points
    uint64_t limit = settings.reset_points + (settings.words + 4) * POINTS_PER_WORD;
    uint64_t words = 0;
    bool word_clk_before = model->word_clk;
    for (uint64_t point = 0; point < limit && words < settings.words; point++) {
        if (point == settings.reset_points) model->rst = 0;
        model->tick = 1;
        model->eval();
        model->tick = 0;
        model->eval();

        if (trace && point < settings.trace_points)
            std::fprintf(trace, "%" PRIu64 " %.12e %.12e %.12e %.12e %d\n", point, point * (62.5e-12 / 8),
                         model->photocurrent_a, model->linear_v[0], model->sampler_input_v[0], model->clk8);

        // Read each word on the rising word clock, then drive the next word's settings
        if (model->word_clk && !word_clk_before) {
            std::printf("word %" PRIu64 " %08x%08x%08x%08x\n", words, model->word[3], model->word[2],
                        model->word[1], model->word[0]);
            words++;
            apply_word(*model, settings, words);
        }
        word_clk_before = model->word_clk;
    }
    if (trace) std::fclose(trace);
    model->final();

    if (words < settings.words) {
        std::fprintf(stderr, "model_run: only %" PRIu64 " of %" PRIu64 " words in %" PRIu64 " grid points\n", words,
                     settings.words, limit);
        return 1;
    }
    std::printf("model_run: %" PRIu64 " words read\n", words);
    return 0;
}
