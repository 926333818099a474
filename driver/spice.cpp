#include "spice.hpp"

#include <fcntl.h>
#include <sys/file.h>
#include <sys/resource.h>
#include <sys/stat.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <cerrno>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <mutex>
#include <regex>
#include <sstream>
#include <stdexcept>

#include "slots.hpp"

namespace jc {

namespace {

double total_cpu = 0.0;
std::mutex total_lock;

std::string env_or_throw(const char* name) {
    const char* value = std::getenv(name);
    if (!value || !*value) throw std::runtime_error(std::string("environment variable ") + name + " is not set");
    return value;
}

double to_number(const std::string& text, const char* what) {
    try {
        std::size_t used = 0;
        double value = std::stod(text, &used);
        if (used != text.size()) throw std::invalid_argument(text);
        return value;
    } catch (const std::exception&) {
        throw std::runtime_error(std::string(what) + " is not a number: '" + text + "'");
    }
}

double cpu_seconds(const rusage& usage) {
    return usage.ru_utime.tv_sec + usage.ru_utime.tv_usec * 1e-6 + usage.ru_stime.tv_sec +
           usage.ru_stime.tv_usec * 1e-6;
}

}  // namespace

void make_dirs(const std::string& path) {
    std::string partial;
    std::stringstream parts(path);
    std::string piece;
    if (!path.empty() && path[0] == '/') partial = "/";
    while (std::getline(parts, piece, '/')) {
        if (piece.empty()) continue;
        partial += piece + "/";
        if (mkdir(partial.c_str(), 0755) != 0 && errno != EEXIST)
            throw std::runtime_error("cannot make folder " + partial + ": " + std::strerror(errno));
    }
}

Corner corner_from_env() {
    Corner corner;
    corner.name = env_or_throw("SIGNOFF_CORNER");
    corner.vdd = to_number(env_or_throw("SIGNOFF_VDD"), "SIGNOFF_VDD");
    corner.temp = to_number(env_or_throw("SIGNOFF_TEMP"), "SIGNOFF_TEMP");
    corner.header = env_or_throw("SIGNOFF_HEADER");
    corner.netlist = env_or_throw("SIGNOFF_NETLIST");
    corner.dir = env_or_throw("SIGNOFF_DIR");
    char cwd[4096];
    if (!getcwd(cwd, sizeof cwd)) throw std::runtime_error("cannot read the current folder");
    corner.root = cwd;
    std::ifstream probe(corner.root + "/circuits/jc_pll.spice");
    if (!probe) throw std::runtime_error("run the bench driver from the project's root");
    return corner;
}

std::string read_text(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

void write_text(const std::string& path, const std::string& text) {
    std::ofstream out(path);
    out << text;
    if (!out) throw std::runtime_error("cannot write " + path);
}

std::string fill_template(const std::string& text, const std::map<std::string, std::string>& keys) {
    static const std::regex key_pattern("@([A-Z_0-9]+)@");
    std::string out;
    auto begin = std::sregex_iterator(text.begin(), text.end(), key_pattern);
    std::size_t last = 0;
    for (auto match = begin; match != std::sregex_iterator(); ++match) {
        const std::string key = (*match)[1];
        auto found = keys.find(key);
        if (found == keys.end()) throw std::runtime_error("template key @" + key + "@ has no value");
        out += text.substr(last, match->position() - last);
        out += found->second;
        last = match->position() + match->length();
    }
    out += text.substr(last);
    return out;
}

SpiceRun run_spice(const Corner& corner, const std::string& folder, const std::string& deck_text,
                   RunPriority priority) {
    make_dirs(folder);
    const char* pdk_env = std::getenv("PDK_ROOT");
    const std::string pdk = pdk_env && *pdk_env ? pdk_env : "/opt/pdk";
    const std::string osdi = pdk + "/ihp-sg13g2/libs.tech/ngspice/osdi/";
    std::ostringstream init;
    init << "set num_threads=1\nset ng_nomodcheck\n";
    for (const char* model : {"mosvar", "psp103", "psp103_nqs", "r3_cmc"})
        init << "osdi " << osdi << model << ".osdi\n";
    init << "setcs sourcepath = ( $sourcepath '" << corner.root << "' )\n";
    write_text(folder + "/.spiceinit", init.str());

    SpiceRun run;
    run.folder = folder;
    run.deck = folder + "/run.sp";
    run.log = folder + "/run.log";
    write_text(run.deck, deck_text);

    const MachineSlot slot(machine_slot_folder(), machine_slot_count(), priority);
    pid_t pid = fork();
    if (pid < 0) throw std::runtime_error("cannot start ngspice");
    if (pid == 0) {
        // only async-signal-safe calls here, as other threads may hold stdio's locks
        if (chdir(folder.c_str()) != 0) _exit(126);
        const int log = open("run.log", O_WRONLY | O_CREAT | O_TRUNC, 0644);
        if (log < 0) _exit(126);
        dup2(log, 1);
        dup2(log, 2);
        execlp("ngspice", "ngspice", "-b", "run.sp", static_cast<char*>(nullptr));
        _exit(127);
    }
    // wait4 gives this run's own CPU time, also while other threads run ngspice
    int status = 0;
    rusage usage{};
    if (wait4(pid, &status, 0, &usage) < 0) throw std::runtime_error("lost the ngspice process");
    run.cpu_seconds = cpu_seconds(usage);
    {
        std::lock_guard<std::mutex> hold(total_lock);
        total_cpu += run.cpu_seconds;
    }

    const std::string log = read_text(run.log);
    if (!WIFEXITED(status) || WEXITSTATUS(status) != 0)
        throw std::runtime_error("ngspice failed in " + folder + " (see run.log)");
    static const std::regex error_line("(^|\\n)\\s*(Error|ERROR)[^\\n]*");
    std::smatch found;
    if (std::regex_search(log, found, error_line))
        throw std::runtime_error("ngspice reported an error in " + folder + ":" + found.str());
    if (log.find("simulation(s) aborted") != std::string::npos ||
        log.find("Transient solution failed") != std::string::npos ||
        log.find("timestep too small") != std::string::npos)
        throw std::runtime_error("ngspice stopped a simulation in " + folder);
    return run;
}

double spice_cpu_seconds() {
    std::lock_guard<std::mutex> hold(total_lock);
    return total_cpu;
}

std::string fmt(double value, int digits) {
    std::ostringstream out;
    out.precision(digits);
    out << value;
    return out.str();
}

}  // namespace jc
