// Kavlin-Core models: where the parameter files are (architecture, section 8).
// Every model reads its numbers at time 0 from the folder given by +pdir=DIR/ (written by the
// bench run that measured the blocks at its corner); a missing file stops the run.
`ifndef KV_PARAMS_SVH
`define KV_PARAMS_SVH
`define KV_OPEN(fd, name) \
  begin \
    string pdir__; \
    if (!$value$plusargs("pdir=%s", pdir__)) pdir__ = "./"; \
    fd = $fopen({pdir__, name}, "r"); \
    if (fd == 0) begin $display("FATAL: no parameter file %s%s", pdir__, name); $finish; end \
  end
`endif
